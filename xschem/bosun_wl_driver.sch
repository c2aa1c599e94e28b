v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by tools/schematics/sense_path.py, do not edit} -200 -320 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=RWL_EN}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=WWL_EN_L}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=WWL_EN_H}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=RWL}
C {devices/opin.sym} -200 0 0 0 {name=p6 lab=WWL_L}
C {devices/opin.sym} -200 40 0 0 {name=p7 lab=WWL_H}
C {devices/iopin.sym} -200 80 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 120 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 -230 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 lab=SEL}
C {devices/lab_pin.sym} 120 -170 2 0 {name=l3 lab=rwl_n}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l4 lab=VDD}
T {NAND2} 40 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 540 -230 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 lab=RWL_EN}
C {devices/lab_pin.sym} 540 -170 2 0 {name=l7 lab=rwl_n}
C {devices/lab_pin.sym} 540 -200 2 0 {name=l8 lab=VDD}
T {NAND2} 460 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -200 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 960 -230 2 0 {name=l9 lab=rwl_n}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l10 lab=RWL_EN}
C {devices/lab_pin.sym} 960 -170 2 0 {name=l11 lab=rwl_mid}
C {devices/lab_pin.sym} 960 -200 2 0 {name=l12 lab=VSS}
T {NAND2, enable is the late input} 880 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -200 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 -230 2 0 {name=l13 lab=rwl_mid}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l14 lab=SEL}
C {devices/lab_pin.sym} 1380 -170 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1380 -200 2 0 {name=l16 lab=VSS}
T {NAND2} 1300 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -200 0 0 {name=M5
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.8700p
ad=0.8700p
ps=6.58u
pd=6.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1800 -230 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l18 lab=rwl_n}
C {devices/lab_pin.sym} 1800 -170 2 0 {name=l19 lab=RWL}
C {devices/lab_pin.sym} 1800 -200 2 0 {name=l20 lab=VDD}
T {16 access gates and wire} 1720 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=M6
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.4350p
ad=0.4350p
ps=3.58u
pd=3.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 2220 -230 2 0 {name=l21 lab=RWL}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l22 lab=rwl_n}
C {devices/lab_pin.sym} 2220 -170 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2220 -200 2 0 {name=l24 lab=VSS}
T {holds the word line low} 2140 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 20 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 -10 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 80 20 0 0 {name=l26 lab=SEL}
C {devices/lab_pin.sym} 120 50 2 0 {name=l27 lab=wwl_l_n}
C {devices/lab_pin.sym} 120 20 2 0 {name=l28 lab=VDD}
T {NAND2} 40 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 20 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 540 -10 2 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 500 20 0 0 {name=l30 lab=WWL_EN_L}
C {devices/lab_pin.sym} 540 50 2 0 {name=l31 lab=wwl_l_n}
C {devices/lab_pin.sym} 540 20 2 0 {name=l32 lab=VDD}
T {NAND2} 460 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 20 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 960 -10 2 0 {name=l33 lab=wwl_l_n}
C {devices/lab_pin.sym} 920 20 0 0 {name=l34 lab=WWL_EN_L}
C {devices/lab_pin.sym} 960 50 2 0 {name=l35 lab=wwl_l_mid}
C {devices/lab_pin.sym} 960 20 2 0 {name=l36 lab=VSS}
T {NAND2, enable is the late input} 880 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 20 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 -10 2 0 {name=l37 lab=wwl_l_mid}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l38 lab=SEL}
C {devices/lab_pin.sym} 1380 50 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1380 20 2 0 {name=l40 lab=VSS}
T {NAND2} 1300 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 20 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.5800p
ad=0.5800p
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1800 -10 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1760 20 0 0 {name=l42 lab=wwl_l_n}
C {devices/lab_pin.sym} 1800 50 2 0 {name=l43 lab=WWL_L}
C {devices/lab_pin.sym} 1800 20 2 0 {name=l44 lab=VDD}
T {8 access gates and wire} 1720 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 20 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 2220 -10 2 0 {name=l45 lab=WWL_L}
C {devices/lab_pin.sym} 2180 20 0 0 {name=l46 lab=wwl_l_n}
C {devices/lab_pin.sym} 2220 50 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2220 20 2 0 {name=l48 lab=VSS}
T {holds the word line low} 2140 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 240 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 210 2 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 80 240 0 0 {name=l50 lab=SEL}
C {devices/lab_pin.sym} 120 270 2 0 {name=l51 lab=wwl_h_n}
C {devices/lab_pin.sym} 120 240 2 0 {name=l52 lab=VDD}
T {NAND2} 40 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 540 210 2 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 500 240 0 0 {name=l54 lab=WWL_EN_H}
C {devices/lab_pin.sym} 540 270 2 0 {name=l55 lab=wwl_h_n}
C {devices/lab_pin.sym} 540 240 2 0 {name=l56 lab=VDD}
T {NAND2} 460 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 240 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 960 210 2 0 {name=l57 lab=wwl_h_n}
C {devices/lab_pin.sym} 920 240 0 0 {name=l58 lab=WWL_EN_H}
C {devices/lab_pin.sym} 960 270 2 0 {name=l59 lab=wwl_h_mid}
C {devices/lab_pin.sym} 960 240 2 0 {name=l60 lab=VSS}
T {NAND2, enable is the late input} 880 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 240 0 0 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 210 2 0 {name=l61 lab=wwl_h_mid}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l62 lab=SEL}
C {devices/lab_pin.sym} 1380 270 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1380 240 2 0 {name=l64 lab=VSS}
T {NAND2} 1300 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 240 0 0 {name=M17
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.5800p
ad=0.5800p
ps=4.58u
pd=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1800 210 2 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1760 240 0 0 {name=l66 lab=wwl_h_n}
C {devices/lab_pin.sym} 1800 270 2 0 {name=l67 lab=WWL_H}
C {devices/lab_pin.sym} 1800 240 2 0 {name=l68 lab=VDD}
T {8 access gates and wire} 1720 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 240 0 0 {name=M18
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.2900p
ad=0.2900p
ps=2.58u
pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 2220 210 2 0 {name=l69 lab=WWL_H}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l70 lab=wwl_h_n}
C {devices/lab_pin.sym} 2220 270 2 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2220 240 2 0 {name=l72 lab=VSS}
T {holds the word line low} 2140 285 0 0 0.2 0.2 {}
