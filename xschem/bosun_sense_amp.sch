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
C {devices/opin.sym} -200 0 0 0 {name=p6 lab=HOLD}
C {devices/iopin.sym} -200 40 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 80 0 0 {name=p8 lab=VSS}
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
T {local PRE, loaded by M3 and two NOR gates} 40 -155 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 20 0 0 {name=M32
l=0.13u
w=4.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.2760p
ad=1.2760p
ps=9.38u
pd=9.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 -10 2 0 {name=l17 lab=ref_sample}
C {devices/lab_pin.sym} 80 20 0 0 {name=l18 lab=HOLD}
C {devices/lab_pin.sym} 120 50 2 0 {name=l19 lab=ref_sample}
C {devices/lab_pin.sym} 120 20 2 0 {name=l20 lab=VDD}
T {dummy of M4, mean offset centred at the passive extremes} 40 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 20 0 0 {name=M33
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
C {devices/lab_pin.sym} 540 -10 2 0 {name=l21 lab=ref_sample}
C {devices/lab_pin.sym} 500 20 0 0 {name=l22 lab=hold_n}
C {devices/lab_pin.sym} 540 50 2 0 {name=l23 lab=ref_sample}
C {devices/lab_pin.sym} 540 20 2 0 {name=l24 lab=VSS}
T {dummy of M3, narrows the offset gap between the modes} 460 65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 20 0 0 {name=C1
model=cap_cmim
w=2.9u
l=2.9u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -10 2 0 {name=l25 lab=ref_sample}
C {devices/lab_pin.sym} 940 50 2 0 {name=l26 lab=VSS}
T {12.6 fF, sized with the drawn bit line} 880 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 20 0 0 {name=M34
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.7400p
ad=1.7400p
ps=12.58u
pd=12.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 -10 2 0 {name=l27 lab=ref_sample}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1380 50 2 0 {name=l29 lab=ref_sample}
C {devices/lab_pin.sym} 1380 20 2 0 {name=l30 lab=VSS}
T {off, about 11 fF of junction and overlap, halves the passive spread} 1300 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=M5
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
C {devices/lab_pin.sym} 120 210 2 0 {name=l31 lab=drain_bl}
C {devices/lab_pin.sym} 80 240 0 0 {name=l32 lab=BL}
C {devices/lab_pin.sym} 120 270 2 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 120 240 2 0 {name=l34 lab=VSS}
T {2.4 um2 per side for offset sigma} 40 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M6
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
C {devices/lab_pin.sym} 540 210 2 0 {name=l35 lab=drain_ref}
C {devices/lab_pin.sym} 500 240 0 0 {name=l36 lab=ref_sample}
C {devices/lab_pin.sym} 540 270 2 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 540 240 2 0 {name=l38 lab=VSS}
T {matches M5} 460 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 240 0 0 {name=M7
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
C {devices/lab_pin.sym} 960 210 2 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 920 240 0 0 {name=l40 lab=SAE}
C {devices/lab_pin.sym} 960 270 2 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 960 240 2 0 {name=l42 lab=VSS}
T {small tail keeps the input overdrive and latch offset down} 880 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 240 0 0 {name=M8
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
C {devices/lab_pin.sym} 1380 210 2 0 {name=l43 lab=out_bl}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l44 lab=out_ref}
C {devices/lab_pin.sym} 1380 270 2 0 {name=l45 lab=drain_bl}
C {devices/lab_pin.sym} 1380 240 2 0 {name=l46 lab=VSS}
T {latch n, 2 um2 because its offset reaches the input at 0.86x} 1300 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=M9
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
C {devices/lab_pin.sym} 120 430 2 0 {name=l47 lab=out_ref}
C {devices/lab_pin.sym} 80 460 0 0 {name=l48 lab=out_bl}
C {devices/lab_pin.sym} 120 490 2 0 {name=l49 lab=drain_ref}
C {devices/lab_pin.sym} 120 460 2 0 {name=l50 lab=VSS}
T {latch n} 40 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 460 0 0 {name=M10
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
C {devices/lab_pin.sym} 540 430 2 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 500 460 0 0 {name=l52 lab=out_ref}
C {devices/lab_pin.sym} 540 490 2 0 {name=l53 lab=out_bl}
C {devices/lab_pin.sym} 540 460 2 0 {name=l54 lab=VDD}
T {latch p, reaches the input at 0.27x} 460 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 460 0 0 {name=M11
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
C {devices/lab_pin.sym} 960 430 2 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 920 460 0 0 {name=l56 lab=out_bl}
C {devices/lab_pin.sym} 960 490 2 0 {name=l57 lab=out_ref}
C {devices/lab_pin.sym} 960 460 2 0 {name=l58 lab=VDD}
T {latch p} 880 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 460 0 0 {name=M12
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
C {devices/lab_pin.sym} 1380 490 2 0 {name=l61 lab=out_bl}
C {devices/lab_pin.sym} 1380 460 2 0 {name=l62 lab=VDD}
T {output reset} 1300 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 680 0 0 {name=M13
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
C {devices/lab_pin.sym} 120 650 2 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 80 680 0 0 {name=l64 lab=SAE}
C {devices/lab_pin.sym} 120 710 2 0 {name=l65 lab=out_ref}
C {devices/lab_pin.sym} 120 680 2 0 {name=l66 lab=VDD}
T {output reset} 40 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 680 0 0 {name=M14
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
C {devices/lab_pin.sym} 540 650 2 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 500 680 0 0 {name=l68 lab=SAE}
C {devices/lab_pin.sym} 540 710 2 0 {name=l69 lab=drain_bl}
C {devices/lab_pin.sym} 540 680 2 0 {name=l70 lab=VDD}
T {drain reset, clears memory} 460 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 680 0 0 {name=M15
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
C {devices/lab_pin.sym} 960 650 2 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 920 680 0 0 {name=l72 lab=SAE}
C {devices/lab_pin.sym} 960 710 2 0 {name=l73 lab=drain_ref}
C {devices/lab_pin.sym} 960 680 2 0 {name=l74 lab=VDD}
T {drain reset} 880 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 680 0 0 {name=M16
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
C {devices/lab_pin.sym} 1380 650 2 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1340 680 0 0 {name=l76 lab=out_bl}
C {devices/lab_pin.sym} 1380 710 2 0 {name=l77 lab=set}
C {devices/lab_pin.sym} 1380 680 2 0 {name=l78 lab=VDD}
T {output buffer} 1300 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=M17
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
C {devices/lab_pin.sym} 120 870 2 0 {name=l79 lab=set}
C {devices/lab_pin.sym} 80 900 0 0 {name=l80 lab=out_bl}
C {devices/lab_pin.sym} 120 930 2 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 120 900 2 0 {name=l82 lab=VSS}
T {output buffer} 40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=M18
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
C {devices/lab_pin.sym} 540 870 2 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 500 900 0 0 {name=l84 lab=out_ref}
C {devices/lab_pin.sym} 540 930 2 0 {name=l85 lab=reset}
C {devices/lab_pin.sym} 540 900 2 0 {name=l86 lab=VDD}
T {output buffer} 460 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 900 0 0 {name=M19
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
C {devices/lab_pin.sym} 960 870 2 0 {name=l87 lab=reset}
C {devices/lab_pin.sym} 920 900 0 0 {name=l88 lab=out_ref}
C {devices/lab_pin.sym} 960 930 2 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 960 900 2 0 {name=l90 lab=VSS}
T {output buffer} 880 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 900 0 0 {name=M20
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
C {devices/lab_pin.sym} 1380 870 2 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1340 900 0 0 {name=l92 lab=set}
C {devices/lab_pin.sym} 1380 930 2 0 {name=l93 lab=qb_mid}
C {devices/lab_pin.sym} 1380 900 2 0 {name=l94 lab=VDD}
T {NOR series pair} 1300 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1120 0 0 {name=M21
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
C {devices/lab_pin.sym} 120 1090 2 0 {name=l95 lab=qb_mid}
C {devices/lab_pin.sym} 80 1120 0 0 {name=l96 lab=q}
C {devices/lab_pin.sym} 120 1150 2 0 {name=l97 lab=qb}
C {devices/lab_pin.sym} 120 1120 2 0 {name=l98 lab=VDD}
T {NOR series pair} 40 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=M22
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
C {devices/lab_pin.sym} 540 1090 2 0 {name=l99 lab=qb}
C {devices/lab_pin.sym} 500 1120 0 0 {name=l100 lab=set}
C {devices/lab_pin.sym} 540 1150 2 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 540 1120 2 0 {name=l102 lab=VSS}
T {NOR, sets the latch} 460 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1120 0 0 {name=M23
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
C {devices/lab_pin.sym} 960 1090 2 0 {name=l103 lab=qb}
C {devices/lab_pin.sym} 920 1120 0 0 {name=l104 lab=q}
C {devices/lab_pin.sym} 960 1150 2 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 960 1120 2 0 {name=l106 lab=VSS}
T {NOR} 880 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1120 0 0 {name=M24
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
C {devices/lab_pin.sym} 1380 1090 2 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1340 1120 0 0 {name=l108 lab=reset}
C {devices/lab_pin.sym} 1380 1150 2 0 {name=l109 lab=q_mid}
C {devices/lab_pin.sym} 1380 1120 2 0 {name=l110 lab=VDD}
T {NOR series pair} 1300 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1340 0 0 {name=M25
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
C {devices/lab_pin.sym} 120 1310 2 0 {name=l111 lab=q_mid}
C {devices/lab_pin.sym} 80 1340 0 0 {name=l112 lab=qb}
C {devices/lab_pin.sym} 120 1370 2 0 {name=l113 lab=q}
C {devices/lab_pin.sym} 120 1340 2 0 {name=l114 lab=VDD}
T {NOR series pair} 40 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1340 0 0 {name=M26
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
C {devices/lab_pin.sym} 540 1310 2 0 {name=l115 lab=q}
C {devices/lab_pin.sym} 500 1340 0 0 {name=l116 lab=reset}
C {devices/lab_pin.sym} 540 1370 2 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 540 1340 2 0 {name=l118 lab=VSS}
T {NOR, resets the latch} 460 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1340 0 0 {name=M27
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
C {devices/lab_pin.sym} 960 1310 2 0 {name=l119 lab=q}
C {devices/lab_pin.sym} 920 1340 0 0 {name=l120 lab=qb}
C {devices/lab_pin.sym} 960 1370 2 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 960 1340 2 0 {name=l122 lab=VSS}
T {NOR} 880 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1340 0 0 {name=M28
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
C {devices/lab_pin.sym} 1380 1310 2 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1340 1340 0 0 {name=l124 lab=qb}
C {devices/lab_pin.sym} 1380 1370 2 0 {name=l125 lab=DOUT}
C {devices/lab_pin.sym} 1380 1340 2 0 {name=l126 lab=VDD}
T {10 fF load} 1300 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1560 0 0 {name=M29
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
C {devices/lab_pin.sym} 120 1530 2 0 {name=l127 lab=DOUT}
C {devices/lab_pin.sym} 80 1560 0 0 {name=l128 lab=qb}
C {devices/lab_pin.sym} 120 1590 2 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 120 1560 2 0 {name=l130 lab=VSS}
T {10 fF load} 40 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1560 0 0 {name=M30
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
C {devices/lab_pin.sym} 540 1530 2 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l132 lab=q}
C {devices/lab_pin.sym} 540 1590 2 0 {name=l133 lab=q_load}
C {devices/lab_pin.sym} 540 1560 2 0 {name=l134 lab=VDD}
T {dummy, balances the latch} 460 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1560 0 0 {name=M31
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
C {devices/lab_pin.sym} 960 1530 2 0 {name=l135 lab=q_load}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l136 lab=q}
C {devices/lab_pin.sym} 960 1590 2 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 960 1560 2 0 {name=l138 lab=VSS}
T {dummy} 880 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1560 0 0 {name=M36
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.0870p
ad=0.0870p
ps=1.18u
pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 1530 2 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1340 1560 0 0 {name=l140 lab=SAE}
C {devices/lab_pin.sym} 1380 1590 2 0 {name=l141 lab=sensed_n_mid}
C {devices/lab_pin.sym} 1380 1560 2 0 {name=l142 lab=VDD}
T {NOR series pair, minimum} 1300 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1780 0 0 {name=M37
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.0870p
ad=0.0870p
ps=1.18u
pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 1750 2 0 {name=l143 lab=sensed_n_mid}
C {devices/lab_pin.sym} 80 1780 0 0 {name=l144 lab=sensed}
C {devices/lab_pin.sym} 120 1810 2 0 {name=l145 lab=sensed_n}
C {devices/lab_pin.sym} 120 1780 2 0 {name=l146 lab=VDD}
T {NOR series pair, minimum} 40 1825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1780 0 0 {name=M38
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
C {devices/lab_pin.sym} 540 1750 2 0 {name=l147 lab=sensed_n}
C {devices/lab_pin.sym} 500 1780 0 0 {name=l148 lab=SAE}
C {devices/lab_pin.sym} 540 1810 2 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 540 1780 2 0 {name=l150 lab=VSS}
T {minimum, keeps the SAE load down} 460 1825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1780 0 0 {name=M39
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
C {devices/lab_pin.sym} 960 1750 2 0 {name=l151 lab=sensed_n}
C {devices/lab_pin.sym} 920 1780 0 0 {name=l152 lab=sensed}
C {devices/lab_pin.sym} 960 1810 2 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 960 1780 2 0 {name=l154 lab=VSS}
T {NOR, minimum} 880 1825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1780 0 0 {name=M40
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
C {devices/lab_pin.sym} 1380 1750 2 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1340 1780 0 0 {name=l156 lab=pre}
C {devices/lab_pin.sym} 1380 1810 2 0 {name=l157 lab=sensed_mid}
C {devices/lab_pin.sym} 1380 1780 2 0 {name=l158 lab=VDD}
T {NOR series pair, on the release path} 1300 1825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2000 0 0 {name=M41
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
C {devices/lab_pin.sym} 120 1970 2 0 {name=l159 lab=sensed_mid}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l160 lab=sensed_n}
C {devices/lab_pin.sym} 120 2030 2 0 {name=l161 lab=sensed}
C {devices/lab_pin.sym} 120 2000 2 0 {name=l162 lab=VDD}
T {NOR series pair, on the release path} 40 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=M42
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
C {devices/lab_pin.sym} 540 1970 2 0 {name=l163 lab=sensed}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l164 lab=pre}
C {devices/lab_pin.sym} 540 2030 2 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 540 2000 2 0 {name=l166 lab=VSS}
T {clears the latch, minimum} 460 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2000 0 0 {name=M43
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
C {devices/lab_pin.sym} 960 1970 2 0 {name=l167 lab=sensed}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l168 lab=sensed_n}
C {devices/lab_pin.sym} 960 2030 2 0 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 960 2000 2 0 {name=l170 lab=VSS}
T {NOR, minimum} 880 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2000 0 0 {name=M44
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.0870p
ad=0.0870p
ps=1.18u
pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 1970 2 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 1340 2000 0 0 {name=l172 lab=pre}
C {devices/lab_pin.sym} 1380 2030 2 0 {name=l173 lab=hold_n_mid}
C {devices/lab_pin.sym} 1380 2000 2 0 {name=l174 lab=VDD}
T {NOR series pair, edge after PRE_N is not timed} 1300 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2220 0 0 {name=M45
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.0870p
ad=0.0870p
ps=1.18u
pd=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 2190 2 0 {name=l175 lab=hold_n_mid}
C {devices/lab_pin.sym} 80 2220 0 0 {name=l176 lab=sensed}
C {devices/lab_pin.sym} 120 2250 2 0 {name=l177 lab=hold_n}
C {devices/lab_pin.sym} 120 2220 2 0 {name=l178 lab=VDD}
T {NOR series pair, minimum} 40 2265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2220 0 0 {name=M46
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
C {devices/lab_pin.sym} 540 2190 2 0 {name=l179 lab=hold_n}
C {devices/lab_pin.sym} 500 2220 0 0 {name=l180 lab=pre}
C {devices/lab_pin.sym} 540 2250 2 0 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 540 2220 2 0 {name=l182 lab=VSS}
T {NOR, minimum} 460 2265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2220 0 0 {name=M47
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
C {devices/lab_pin.sym} 960 2190 2 0 {name=l183 lab=hold_n}
C {devices/lab_pin.sym} 920 2220 0 0 {name=l184 lab=sensed}
C {devices/lab_pin.sym} 960 2250 2 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 960 2220 2 0 {name=l186 lab=VSS}
T {release edge, drives M33 and M48} 880 2265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2220 0 0 {name=M48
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
C {devices/lab_pin.sym} 1380 2190 2 0 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 1340 2220 0 0 {name=l188 lab=hold_n}
C {devices/lab_pin.sym} 1380 2250 2 0 {name=l189 lab=HOLD}
C {devices/lab_pin.sym} 1380 2220 2 0 {name=l190 lab=VDD}
T {release edge into 7.4 um of dummy gates} 1300 2265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2440 0 0 {name=M49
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
C {devices/lab_pin.sym} 120 2410 2 0 {name=l191 lab=HOLD}
C {devices/lab_pin.sym} 80 2440 0 0 {name=l192 lab=hold_n}
C {devices/lab_pin.sym} 120 2470 2 0 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 120 2440 2 0 {name=l194 lab=VSS}
T {takes the kicks, edge is not timed} 40 2485 0 0 0.2 0.2 {}
