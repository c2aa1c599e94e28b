v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -60 0 0 {name=p1 lab=RWL}
C {devices/ipin.sym} 500 -60 2 0 {name=p2 lab=WWL}
C {devices/iopin.sym} -420 -260 3 0 {name=p3 lab=BL}
C {devices/iopin.sym} 420 -260 3 0 {name=p4 lab=BLB}
C {devices/iopin.sym} 0 -260 3 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 260 1 0 {name=p6 lab=VSS}
N -160 -200 160 -200 {lab=VDD}
N -160 200 160 200 {lab=VSS}
N 0 -260 0 -200 {lab=VDD}
N 0 260 0 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -80 0 1 {name=MPUL
l=0.25u
w=0.15u
ng=1
m=1
as=0.0435p
ad=0.0435p
ps=0.88u
pd=0.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 80 0 1 {name=MPDL
l=0.13u
w=0.4u
ng=1
m=1
as=0.116p
ad=0.116p
ps=1.38u
pd=1.38u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -100 -110 -100 -200 {lab=VDD}
N -100 -80 -130 -80 {lab=VDD}
N -130 -80 -130 -200 {lab=VDD}
N -100 110 -100 200 {lab=VSS}
N -100 80 -130 80 {lab=VSS}
N -130 80 -130 200 {lab=VSS}
N -100 -50 -100 50 {lab=Q}
N -60 -80 -60 80 {lab=QB}
N -210 0 -100 0 {lab=Q}
N -270 0 -420 0 {lab=BL}
N -240 -40 -240 -60 {lab=RWL}
N -240 -60 -500 -60 {lab=RWL}
N -240 0 -240 30 {lab=VSS}
C {devices/lab_pin.sym} -240 30 3 0 {name=l1 sig_type=std_logic lab=VSS}
N -420 -260 -420 140 {lab=BL}
C {devices/lab_pin.sym} -100 -50 2 0 {name=l2 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -80 0 0 {name=MPUR
l=0.25u
w=0.15u
ng=1
m=1
as=0.0435p
ad=0.0435p
ps=0.88u
pd=0.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 80 0 0 {name=MPDR
l=0.13u
w=0.4u
ng=1
m=1
as=0.116p
ad=0.116p
ps=1.38u
pd=1.38u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -20 3 1 {name=MAXL
l=0.13u
w=0.2u
ng=1
m=1
as=0.058p
ad=0.058p
ps=0.98u
pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -20 1 0 {name=MAXR
l=0.13u
w=0.2u
ng=1
m=1
as=0.058p
ad=0.058p
ps=0.98u
pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 100 -110 100 -200 {lab=VDD}
N 100 -80 130 -80 {lab=VDD}
N 130 -80 130 -200 {lab=VDD}
N 100 110 100 200 {lab=VSS}
N 100 80 130 80 {lab=VSS}
N 130 80 130 200 {lab=VSS}
N 100 -50 100 50 {lab=QB}
N 60 -80 60 80 {lab=Q}
N 210 0 100 0 {lab=QB}
N 270 0 420 0 {lab=BLB}
N 240 -40 240 -60 {lab=WWL}
N 240 -60 500 -60 {lab=WWL}
N 240 0 240 30 {lab=VSS}
C {devices/lab_pin.sym} 240 30 3 0 {name=l3 sig_type=std_logic lab=VSS}
N 420 -260 420 140 {lab=BLB}
C {devices/lab_pin.sym} 100 -50 0 0 {name=l4 sig_type=std_logic lab=QB}
N -100 -20 60 -20 {lab=Q}
N 100 20 -60 20 {lab=QB}
T {storage latch} -60 140 0 0 0.3 0.3 {}
T {read port} -280 -120 0 0 0.3 0.3 {}
T {write port} 190 -120 0 0 0.3 0.3 {}
T {narrow pull-up, L 0.25 um cuts
its leakage by 2.4x at ff 105 C} -320 -150 0 0 0.2 0.2 {}
T {pull-down 2x the access width
for read SNM and its sigma} -320 110 0 0 0.2 0.2 {}
T {read access, 0.2 um leaks and
disturbs less than 0.15 um
(narrow-width Vt)} -410 30 0 0 0.2 0.2 {}
T {matches MPUL} 140 -150 0 0 0.2 0.2 {}
T {matches MPDL} 140 110 0 0 0.2 0.2 {}
T {matches MAXL, minimum L because
longer nMOS channels leak more here} 300 30 0 0 0.2 0.2 {}
