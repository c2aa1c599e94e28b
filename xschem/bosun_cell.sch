v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=RWL}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=WWL}
C {devices/iopin.sym} -600 -220 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=BLB}
C {devices/iopin.sym} -600 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -150 0 0 {name=MPUL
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
C {devices/lab_pin.sym} -180 -180 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l8 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -180 -120 2 0 {name=l9 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -180 -150 2 0 {name=l10 sig_type=std_logic lab=VDD}
T {narrow pull-up, L 0.25 um cuts its leakage by 2.4x at ff 105 C} -120 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MPDL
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
C {devices/lab_pin.sym} -180 -30 2 0 {name=l11 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -220 0 0 0 {name=l12 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -180 30 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 0 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {pull-down 2x the access width for read SNM and its sigma} -120 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MPUR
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
C {devices/lab_pin.sym} 820 -180 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l16 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 -120 2 0 {name=l17 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 820 -150 2 0 {name=l18 sig_type=std_logic lab=VDD}
T {matches MPUL} 880 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MPDR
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
C {devices/lab_pin.sym} 820 -30 2 0 {name=l19 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 30 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 2 0 {name=l22 sig_type=std_logic lab=VSS}
T {matches MPDL} 880 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MAXL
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
C {devices/lab_pin.sym} -180 170 2 0 {name=l23 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -220 200 0 0 {name=l24 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} -180 230 2 0 {name=l25 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -180 200 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {read access, 0.2 um leaks and disturbs less than 0.15 um (narrow-width Vt)} -120 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MAXR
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
C {devices/lab_pin.sym} 820 170 2 0 {name=l27 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 780 200 0 0 {name=l28 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 820 230 2 0 {name=l29 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 820 200 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {matches MAXL, minimum L because longer nMOS channels leak more here} 880 170 0 0 0.3 0.3 {}
