v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by tools/schematics/sense_path.py, do not edit} -200 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=PRE_N}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=SAE}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=DOUT}
C {devices/iopin.sym} -200 0 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.1740p
ad=0.1740p
ps=1.78u
pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 -230 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 120 -170 2 0 {name=l3 lab=pre}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l4 lab=VDD}
T {local PRE, light load} 40 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.0870p
ad=0.0870p
ps=1.18u
pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 540 -230 2 0 {name=l5 lab=pre}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} 540 -170 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 540 -200 2 0 {name=l8 lab=VSS}
T {local PRE} 460 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -200 0 0 {name=M3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.1740p
ad=0.1740p
ps=1.78u
pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 960 -230 2 0 {name=l9 lab=VREF}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l10 lab=pre}
C {devices/lab_pin.sym} 960 -170 2 0 {name=l11 lab=ref_sample}
C {devices/lab_pin.sym} 960 -200 2 0 {name=l12 lab=VSS}
T {passes 0.5 VDD at ss, -40 C, small to keep its opposite injection low} 880 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -200 0 0 {name=M4
l=0.13u
w=6.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.9720p
ad=1.9720p
ps=14.18u
pd=14.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 -230 2 0 {name=l13 lab=ref_sample}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l14 lab=PRE_N}
C {devices/lab_pin.sym} 1380 -170 2 0 {name=l15 lab=VREF}
C {devices/lab_pin.sym} 1380 -200 2 0 {name=l16 lab=VDD}
T {replica of the 6 um precharge switch, so its injection is common mode} 1300 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 20 0 0 {name=C1
model=cap_cmim
w=3.3u
l=3.3u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -10 2 0 {name=l17 lab=ref_sample}
C {devices/lab_pin.sym} 100 50 2 0 {name=l18 lab=VSS}
T {17 fF, set with the kick bench so the evaluation kick is common mode} 40 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 20 0 0 {name=M5
l=0.6u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.1600p
ad=1.1600p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 540 -10 2 0 {name=l19 lab=drain_bl}
C {devices/lab_pin.sym} 500 20 0 0 {name=l20 lab=BL}
C {devices/lab_pin.sym} 540 50 2 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 540 20 2 0 {name=l22 lab=VSS}
T {2.4 um2 per side for offset sigma} 460 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 20 0 0 {name=M6
l=0.6u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.1600p
ad=1.1600p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 960 -10 2 0 {name=l23 lab=drain_ref}
C {devices/lab_pin.sym} 920 20 0 0 {name=l24 lab=ref_sample}
C {devices/lab_pin.sym} 960 50 2 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 960 20 2 0 {name=l26 lab=VSS}
T {matches M5} 880 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 20 0 0 {name=M7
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
C {devices/lab_pin.sym} 1380 -10 2 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l28 lab=SAE}
C {devices/lab_pin.sym} 1380 50 2 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1380 20 2 0 {name=l30 lab=VSS}
T {small tail keeps the input overdrive and latch offset down} 1300 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=M8
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.1600p
ad=1.1600p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 210 2 0 {name=l31 lab=out_bl}
C {devices/lab_pin.sym} 80 240 0 0 {name=l32 lab=out_ref}
C {devices/lab_pin.sym} 120 270 2 0 {name=l33 lab=drain_bl}
C {devices/lab_pin.sym} 120 240 2 0 {name=l34 lab=VSS}
T {latch n, 2 um2 because its offset reaches the input at 0.86x} 40 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M9
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.1600p
ad=1.1600p
ps=8.58u
pd=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 540 210 2 0 {name=l35 lab=out_ref}
C {devices/lab_pin.sym} 500 240 0 0 {name=l36 lab=out_bl}
C {devices/lab_pin.sym} 540 270 2 0 {name=l37 lab=drain_ref}
C {devices/lab_pin.sym} 540 240 2 0 {name=l38 lab=VSS}
T {latch n} 460 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 240 0 0 {name=M10
l=0.4u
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
C {devices/lab_pin.sym} 960 210 2 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 920 240 0 0 {name=l40 lab=out_ref}
C {devices/lab_pin.sym} 960 270 2 0 {name=l41 lab=out_bl}
C {devices/lab_pin.sym} 960 240 2 0 {name=l42 lab=VDD}
T {latch p, reaches the input at 0.27x} 880 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 240 0 0 {name=M11
l=0.4u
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
C {devices/lab_pin.sym} 1380 210 2 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l44 lab=out_bl}
C {devices/lab_pin.sym} 1380 270 2 0 {name=l45 lab=out_ref}
C {devices/lab_pin.sym} 1380 240 2 0 {name=l46 lab=VDD}
T {latch p} 1300 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 460 0 0 {name=M12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.1450p
ad=0.1450p
ps=1.58u
pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 430 2 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 80 460 0 0 {name=l48 lab=SAE}
C {devices/lab_pin.sym} 120 490 2 0 {name=l49 lab=out_bl}
C {devices/lab_pin.sym} 120 460 2 0 {name=l50 lab=VDD}
T {output reset} 40 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 460 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.1450p
ad=0.1450p
ps=1.58u
pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 540 430 2 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 500 460 0 0 {name=l52 lab=SAE}
C {devices/lab_pin.sym} 540 490 2 0 {name=l53 lab=out_ref}
C {devices/lab_pin.sym} 540 460 2 0 {name=l54 lab=VDD}
T {output reset} 460 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 460 0 0 {name=M14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.1450p
ad=0.1450p
ps=1.58u
pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 960 430 2 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 920 460 0 0 {name=l56 lab=SAE}
C {devices/lab_pin.sym} 960 490 2 0 {name=l57 lab=drain_bl}
C {devices/lab_pin.sym} 960 460 2 0 {name=l58 lab=VDD}
T {drain reset, clears memory} 880 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 460 0 0 {name=M15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.1450p
ad=0.1450p
ps=1.58u
pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 430 2 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1340 460 0 0 {name=l60 lab=SAE}
C {devices/lab_pin.sym} 1380 490 2 0 {name=l61 lab=drain_ref}
C {devices/lab_pin.sym} 1380 460 2 0 {name=l62 lab=VDD}
T {drain reset} 1300 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 680 0 0 {name=M16
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.1740p
ad=0.1740p
ps=1.78u
pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 650 2 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 80 680 0 0 {name=l64 lab=out_bl}
C {devices/lab_pin.sym} 120 710 2 0 {name=l65 lab=set}
C {devices/lab_pin.sym} 120 680 2 0 {name=l66 lab=VDD}
T {output buffer} 40 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 680 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.0870p
ad=0.0870p
ps=1.18u
pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 540 650 2 0 {name=l67 lab=set}
C {devices/lab_pin.sym} 500 680 0 0 {name=l68 lab=out_bl}
C {devices/lab_pin.sym} 540 710 2 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 540 680 2 0 {name=l70 lab=VSS}
T {output buffer} 460 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 680 0 0 {name=M18
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.1740p
ad=0.1740p
ps=1.78u
pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 960 650 2 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 920 680 0 0 {name=l72 lab=out_ref}
C {devices/lab_pin.sym} 960 710 2 0 {name=l73 lab=reset}
C {devices/lab_pin.sym} 960 680 2 0 {name=l74 lab=VDD}
T {output buffer} 880 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 680 0 0 {name=M19
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.0870p
ad=0.0870p
ps=1.18u
pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 650 2 0 {name=l75 lab=reset}
C {devices/lab_pin.sym} 1340 680 0 0 {name=l76 lab=out_ref}
C {devices/lab_pin.sym} 1380 710 2 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1380 680 2 0 {name=l78 lab=VSS}
T {output buffer} 1300 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=M20
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.3480p
ad=0.3480p
ps=2.98u
pd=2.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 870 2 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 80 900 0 0 {name=l80 lab=set}
C {devices/lab_pin.sym} 120 930 2 0 {name=l81 lab=qb_mid}
C {devices/lab_pin.sym} 120 900 2 0 {name=l82 lab=VDD}
T {NOR series pair} 40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=M21
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.3480p
ad=0.3480p
ps=2.98u
pd=2.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 540 870 2 0 {name=l83 lab=qb_mid}
C {devices/lab_pin.sym} 500 900 0 0 {name=l84 lab=q}
C {devices/lab_pin.sym} 540 930 2 0 {name=l85 lab=qb}
C {devices/lab_pin.sym} 540 900 2 0 {name=l86 lab=VDD}
T {NOR series pair} 460 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 900 0 0 {name=M22
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.1740p
ad=0.1740p
ps=1.78u
pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 960 870 2 0 {name=l87 lab=qb}
C {devices/lab_pin.sym} 920 900 0 0 {name=l88 lab=set}
C {devices/lab_pin.sym} 960 930 2 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 960 900 2 0 {name=l90 lab=VSS}
T {NOR, sets the latch} 880 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 900 0 0 {name=M23
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.0870p
ad=0.0870p
ps=1.18u
pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 870 2 0 {name=l91 lab=qb}
C {devices/lab_pin.sym} 1340 900 0 0 {name=l92 lab=q}
C {devices/lab_pin.sym} 1380 930 2 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1380 900 2 0 {name=l94 lab=VSS}
T {NOR} 1300 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1120 0 0 {name=M24
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.3480p
ad=0.3480p
ps=2.98u
pd=2.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 1090 2 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 80 1120 0 0 {name=l96 lab=reset}
C {devices/lab_pin.sym} 120 1150 2 0 {name=l97 lab=q_mid}
C {devices/lab_pin.sym} 120 1120 2 0 {name=l98 lab=VDD}
T {NOR series pair} 40 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1120 0 0 {name=M25
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.3480p
ad=0.3480p
ps=2.98u
pd=2.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 540 1090 2 0 {name=l99 lab=q_mid}
C {devices/lab_pin.sym} 500 1120 0 0 {name=l100 lab=qb}
C {devices/lab_pin.sym} 540 1150 2 0 {name=l101 lab=q}
C {devices/lab_pin.sym} 540 1120 2 0 {name=l102 lab=VDD}
T {NOR series pair} 460 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1120 0 0 {name=M26
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.1740p
ad=0.1740p
ps=1.78u
pd=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 960 1090 2 0 {name=l103 lab=q}
C {devices/lab_pin.sym} 920 1120 0 0 {name=l104 lab=reset}
C {devices/lab_pin.sym} 960 1150 2 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 960 1120 2 0 {name=l106 lab=VSS}
T {NOR, resets the latch} 880 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1120 0 0 {name=M27
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.0870p
ad=0.0870p
ps=1.18u
pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 1090 2 0 {name=l107 lab=q}
C {devices/lab_pin.sym} 1340 1120 0 0 {name=l108 lab=qb}
C {devices/lab_pin.sym} 1380 1150 2 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1380 1120 2 0 {name=l110 lab=VSS}
T {NOR} 1300 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1340 0 0 {name=M28
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.4350p
ad=0.4350p
ps=3.58u
pd=3.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 1310 2 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 80 1340 0 0 {name=l112 lab=qb}
C {devices/lab_pin.sym} 120 1370 2 0 {name=l113 lab=DOUT}
C {devices/lab_pin.sym} 120 1340 2 0 {name=l114 lab=VDD}
T {10 fF load} 40 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1340 0 0 {name=M29
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.2320p
ad=0.2320p
ps=2.18u
pd=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 540 1310 2 0 {name=l115 lab=DOUT}
C {devices/lab_pin.sym} 500 1340 0 0 {name=l116 lab=qb}
C {devices/lab_pin.sym} 540 1370 2 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 540 1340 2 0 {name=l118 lab=VSS}
T {10 fF load} 460 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1340 0 0 {name=M30
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.4350p
ad=0.4350p
ps=3.58u
pd=3.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 960 1310 2 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 920 1340 0 0 {name=l120 lab=q}
C {devices/lab_pin.sym} 960 1370 2 0 {name=l121 lab=q_load}
C {devices/lab_pin.sym} 960 1340 2 0 {name=l122 lab=VDD}
T {dummy, balances the latch} 880 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1340 0 0 {name=M31
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.2320p
ad=0.2320p
ps=2.18u
pd=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 1310 2 0 {name=l123 lab=q_load}
C {devices/lab_pin.sym} 1340 1340 0 0 {name=l124 lab=q}
C {devices/lab_pin.sym} 1380 1370 2 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1380 1340 2 0 {name=l126 lab=VSS}
T {dummy} 1300 1385 0 0 0.2 0.2 {}
