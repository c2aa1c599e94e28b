v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -150 0 0 {name=p1 lab=PRE_N}
C {devices/iopin.sym} 120 -260 3 0 {name=p2 lab=VPC}
C {devices/iopin.sym} 320 -80 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} 280 -150 0 0 {name=p4 lab=VDD}
T {precharge switch} 160 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MPC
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
T {passes 0.6 VDD at ss and -40 C, BL from 0 to
within 5 mV of VPC in 1.4 ns} 150 -220 0 0 0.2 0.2 {}
T {its kick on the floating BL is taken back by
a dummy in the sense amplifier} 150 -50 0 0 0.2 0.2 {}
N 120 -260 120 -180 {lab=VPC}
N 120 -150 280 -150 {lab=VDD}
N -100 -150 80 -150 {lab=PRE_N}
N 120 -120 120 -80 {lab=BL}
N 120 -80 320 -80 {lab=BL}
