v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -150 0 0 {name=p1 lab=PRE_N}
C {devices/iopin.sym} 120 -260 3 0 {name=p2 lab=VPC}
C {devices/iopin.sym} 520 -80 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} -100 -300 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -100 -260 0 0 {name=p5 lab=VSS}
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
within 5 mV of VPC in 1.4 ns} 190 -210 0 0 0.2 0.2 {}
N 120 -260 120 -180 {lab=VPC}
N 120 -150 150 -150 {lab=VDD}
C {devices/lab_pin.sym} 150 -150 2 0 {name=l1 sig_type=std_logic lab=VDD}
N -100 -150 0 -150 {lab=PRE_N}
N 0 -150 80 -150 {lab=PRE_N}
N 120 -120 120 -80 {lab=BL}
N 120 -80 380 -80 {lab=BL}
T {charge compensation} 330 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -50 0 0 {name=MDUMMY
l=0.13u
w=3.0u
ng=1
m=1
as=0.87p
ad=0.87p
ps=6.58u
pd=6.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {half of MPC: source and drain each take back
half of the channel charge MPC leaves on BL} 330 -160 0 0 0.2 0.2 {}
N 380 -80 440 -80 {lab=BL}
N 440 -80 520 -80 {lab=BL}
N 380 -20 380 0 {lab=BL}
N 380 0 440 0 {lab=BL}
N 440 0 440 -80 {lab=BL}
N 380 -50 410 -50 {lab=VDD}
C {devices/lab_pin.sym} 410 -50 2 0 {name=l2 sig_type=std_logic lab=VDD}
T {local PRE inverter} 220 10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 40 0 0 {name=MPRE_P
l=0.13u
w=0.6u
ng=1
m=1
as=0.174p
ad=0.174p
ps=1.78u
pd=1.78u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {PRE rise ends the dummy's on time while BL is
still driven from VPC, so it is not timed} -190 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 140 0 0 {name=MPRE_N
l=0.13u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {minimum width: PRE must fall only after MPC is off,
and this inverter switches in 16 columns every cycle} -190 160 0 0 0.2 0.2 {}
N 200 10 200 -10 {lab=VDD}
C {devices/lab_pin.sym} 200 -10 3 0 {name=l3 sig_type=std_logic lab=VDD}
N 200 40 230 40 {lab=VDD}
C {devices/lab_pin.sym} 230 40 2 0 {name=l4 sig_type=std_logic lab=VDD}
N 200 170 200 190 {lab=VSS}
C {devices/lab_pin.sym} 200 190 1 0 {name=l5 sig_type=std_logic lab=VSS}
N 200 140 230 140 {lab=VSS}
C {devices/lab_pin.sym} 230 140 2 0 {name=l6 sig_type=std_logic lab=VSS}
N 0 -150 0 90 {lab=PRE_N}
N 0 90 140 90 {lab=PRE_N}
N 140 40 160 40 {lab=PRE_N}
N 140 140 160 140 {lab=PRE_N}
N 140 40 140 90 {lab=PRE_N}
N 140 90 140 140 {lab=PRE_N}
N 200 70 200 90 {lab=PRE}
N 200 90 200 110 {lab=PRE}
N 200 90 280 90 {lab=PRE}
N 280 90 280 -50 {lab=PRE}
N 280 -50 340 -50 {lab=PRE}
C {devices/lab_wire.sym} 280 20 3 0 {name=l7 sig_type=std_logic lab=PRE}
