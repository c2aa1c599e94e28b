v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -660 0 0 0 {name=p1 lab=WEN}
C {devices/ipin.sym} -320 0 0 0 {name=p2 lab=WD}
C {devices/iopin.sym} 240 0 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} 640 0 0 0 {name=p4 lab=BLB}
C {devices/iopin.sym} -700 -260 2 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -700 260 2 0 {name=p6 lab=VSS}
N -700 -260 640 -260 {lab=VDD}
N -700 260 640 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -80 0 0 {name=MPEN
l=0.13u
w=1.2u
ng=1
m=1
as=0.348p
ad=0.348p
ps=2.98u
pd=2.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 80 0 0 {name=MNEN
l=0.13u
w=0.6u
ng=1
m=1
as=0.174p
ad=0.174p
ps=1.78u
pd=1.78u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N -540 -110 -540 -260 {lab=VDD}
N -540 -80 -510 -80 {lab=VDD}
N -510 -80 -510 -260 {lab=VDD}
N -540 110 -540 260 {lab=VSS}
N -540 80 -510 80 {lab=VSS}
N -510 80 -510 260 {lab=VSS}
N -540 -50 -540 50 {lab=WEN_N}
N -580 -80 -580 80 {lab=WEN}
N -660 0 -580 0 {lab=WEN}
N -540 0 -460 0 {lab=WEN_N}
C {devices/lab_pin.sym} -460 0 2 0 {name=l1 sig_type=std_logic lab=WEN_N}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -80 0 0 {name=MPWD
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
C {sg13g2_pr/sg13_lv_nmos.sym} -220 80 0 0 {name=MNWD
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
N -200 -110 -200 -260 {lab=VDD}
N -200 -80 -170 -80 {lab=VDD}
N -170 -80 -170 -260 {lab=VDD}
N -200 110 -200 260 {lab=VSS}
N -200 80 -170 80 {lab=VSS}
N -170 80 -170 260 {lab=VSS}
N -200 -50 -200 50 {lab=WD_N}
N -240 -80 -240 80 {lab=WD}
N -320 0 -240 0 {lab=WD}
N -200 0 60 0 {lab=WD_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=MPBL1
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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MPBL2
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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MNBL2
l=0.13u
w=1.5u
ng=1
m=1
as=0.435p
ad=0.435p
ps=3.58u
pd=3.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 180 0 0 {name=MNBL1
l=0.13u
w=1.5u
ng=1
m=1
as=0.435p
ad=0.435p
ps=3.58u
pd=3.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 120 -210 120 -260 {lab=VDD}
N 120 -180 150 -180 {lab=VDD}
N 120 -80 150 -80 {lab=VDD}
N 150 -80 150 -260 {lab=VDD}
N 120 210 120 260 {lab=VSS}
N 120 180 150 180 {lab=VSS}
N 120 80 150 80 {lab=VSS}
N 150 80 150 260 {lab=VSS}
N 120 -150 120 -130 {lab=PBL}
N 120 -130 120 -110 {lab=PBL}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l2 sig_type=std_logic lab=PBL}
N 120 110 120 130 {lab=NBL}
N 120 130 120 150 {lab=NBL}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=NBL}
N 120 -50 120 50 {lab=BL}
N 120 0 240 0 {lab=BL}
N 80 -180 60 -180 {lab=WD_N}
N 60 -180 60 180 {lab=WD_N}
N 60 180 80 180 {lab=WD_N}
C {devices/lab_pin.sym} 60 -180 0 0 {name=l4 sig_type=std_logic lab=WD_N}
N 80 -80 40 -80 {lab=WEN_N}
C {devices/lab_pin.sym} 40 -80 0 0 {name=l5 sig_type=std_logic lab=WEN_N}
N 80 80 40 80 {lab=WEN}
C {devices/lab_pin.sym} 40 80 0 0 {name=l6 sig_type=std_logic lab=WEN}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -180 0 0 {name=MPBLB1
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
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=MPBLB2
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
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=MNBLB2
l=0.13u
w=1.5u
ng=1
m=1
as=0.435p
ad=0.435p
ps=3.58u
pd=3.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=MNBLB1
l=0.13u
w=1.5u
ng=1
m=1
as=0.435p
ad=0.435p
ps=3.58u
pd=3.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 520 -210 520 -260 {lab=VDD}
N 520 -180 550 -180 {lab=VDD}
N 520 -80 550 -80 {lab=VDD}
N 550 -80 550 -260 {lab=VDD}
N 520 210 520 260 {lab=VSS}
N 520 180 550 180 {lab=VSS}
N 520 80 550 80 {lab=VSS}
N 550 80 550 260 {lab=VSS}
N 520 -150 520 -130 {lab=PBLB}
N 520 -130 520 -110 {lab=PBLB}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l7 sig_type=std_logic lab=PBLB}
N 520 110 520 130 {lab=NBLB}
N 520 130 520 150 {lab=NBLB}
C {devices/lab_pin.sym} 520 130 0 0 {name=l8 sig_type=std_logic lab=NBLB}
N 520 -50 520 50 {lab=BLB}
N 520 0 640 0 {lab=BLB}
N 480 -180 460 -180 {lab=WD}
N 460 -180 460 180 {lab=WD}
N 460 180 480 180 {lab=WD}
C {devices/lab_pin.sym} 460 -180 0 0 {name=l9 sig_type=std_logic lab=WD}
N 480 -80 440 -80 {lab=WEN_N}
C {devices/lab_pin.sym} 440 -80 0 0 {name=l10 sig_type=std_logic lab=WEN_N}
N 480 80 440 80 {lab=WEN}
C {devices/lab_pin.sym} 440 80 0 0 {name=l11 sig_type=std_logic lab=WEN}
T {enable and data inverters} -520 -310 0 0 0.3 0.3 {}
T {tri-state inverter onto BL, BL = WD} -20 -310 0 0 0.3 0.3 {}
T {tri-state inverter onto BLB, BLB = !WD} 420 -310 0 0 0.3 0.3 {}
T {2x nMOS width for
a balanced edge} -460 -100 0 0 0.2 0.2 {}
T {turns on the two pMOS enables,
the slowest path to the rails} -460 60 0 0 0.2 0.2 {}
T {WD settles before WEN,
so it can stay small} -120 -100 0 0 0.2 0.2 {}
T {half the pMOS width} -120 60 0 0 0.2 0.2 {}
T {pulls BL from 0.6 VDD to VDD
in 0.3 ns through two devices} 200 -200 0 0 0.2 0.2 {}
T {enable next to the output} 200 -100 0 0 0.2 0.2 {}
T {enable next to the output} 200 60 0 0 0.2 0.2 {}
T {pulls BL from 0.75 VDD to 0
in 0.3 ns against a cell
holding 1} 200 160 0 0 0.2 0.2 {}
T {same as the BL stack} 600 -200 0 0 0.2 0.2 {}
T {same as the BL stack} 600 -100 0 0 0.2 0.2 {}
T {same as the BL stack} 600 60 0 0 0.2 0.2 {}
T {same as the BL stack} 600 160 0 0 0.2 0.2 {}
