v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=PRE_N}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=VPC}
C {devices/iopin.sym} -600 -220 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MPC
l=0.13u
w=6.0u
ng=1
m=1
as=1.74p
ad=1.74p
ps=12.58u
pd=12.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} -180 -30 2 0 {name=l5 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} -220 0 0 0 {name=l6 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} -180 30 2 0 {name=l7 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -180 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {passes 0.6 VDD at ss and -40 C, BL from 0 to within 5 mV of VPC in 1.4 ns} -120 -30 0 0 0.3 0.3 {}
