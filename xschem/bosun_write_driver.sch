v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -300 0 0 {name=p1 lab=WEN}
C {devices/ipin.sym} -800 -260 0 0 {name=p2 lab=WD}
C {devices/iopin.sym} -800 -220 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} -800 -180 0 0 {name=p4 lab=BLB}
C {devices/iopin.sym} -800 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -800 -100 0 0 {name=p6 lab=VSS}
T {enable and data inverters} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPEN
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
C {devices/lab_pin.sym} -380 -330 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l8 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} -380 -270 2 0 {name=l9 sig_type=std_logic lab=WEN_N}
C {devices/lab_pin.sym} -380 -300 2 0 {name=l10 sig_type=std_logic lab=VDD}
T {2x nMOS width for a balanced edge} -320 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -150 0 0 {name=MNEN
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
C {devices/lab_pin.sym} -380 -180 2 0 {name=l11 sig_type=std_logic lab=WEN_N}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l12 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} -380 -120 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 -150 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {turns on the two pMOS enables, the slowest path to the rails} -320 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPWD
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
C {devices/lab_pin.sym} 820 -330 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l16 sig_type=std_logic lab=WD}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l17 sig_type=std_logic lab=WD_N}
C {devices/lab_pin.sym} 820 -300 2 0 {name=l18 sig_type=std_logic lab=VDD}
T {WD settles before WEN, so it can stay small} 880 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=MNWD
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
C {devices/lab_pin.sym} 820 -180 2 0 {name=l19 sig_type=std_logic lab=WD_N}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l20 sig_type=std_logic lab=WD}
C {devices/lab_pin.sym} 820 -120 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -150 2 0 {name=l22 sig_type=std_logic lab=VSS}
T {half the pMOS width} 880 -180 0 0 0.3 0.3 {}
T {tri-state inverter onto BL, BL = WD} -400 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 150 0 0 {name=MPBL1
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
C {devices/lab_pin.sym} -380 120 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 150 0 0 {name=l24 sig_type=std_logic lab=WD_N}
C {devices/lab_pin.sym} -380 180 2 0 {name=l25 sig_type=std_logic lab=PBL}
C {devices/lab_pin.sym} -380 150 2 0 {name=l26 sig_type=std_logic lab=VDD}
T {pulls BL from 0.6 VDD to VDD in 0.3 ns through two devices} -320 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MPBL2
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
C {devices/lab_pin.sym} -380 270 2 0 {name=l27 sig_type=std_logic lab=PBL}
C {devices/lab_pin.sym} -420 300 0 0 {name=l28 sig_type=std_logic lab=WEN_N}
C {devices/lab_pin.sym} -380 330 2 0 {name=l29 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -380 300 2 0 {name=l30 sig_type=std_logic lab=VDD}
T {enable next to the output} -320 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 450 0 0 {name=MNBL2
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
C {devices/lab_pin.sym} -380 420 2 0 {name=l31 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -420 450 0 0 {name=l32 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} -380 480 2 0 {name=l33 sig_type=std_logic lab=NBL}
C {devices/lab_pin.sym} -380 450 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {enable next to the output} -320 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=MNBL1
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
C {devices/lab_pin.sym} -380 570 2 0 {name=l35 sig_type=std_logic lab=NBL}
C {devices/lab_pin.sym} -420 600 0 0 {name=l36 sig_type=std_logic lab=WD_N}
C {devices/lab_pin.sym} -380 630 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 600 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {pulls BL from 0.75 VDD to 0 in 0.3 ns against a cell holding 1} -320 570 0 0 0.3 0.3 {}
T {tri-state inverter onto BLB, BLB = !WD} 800 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MPBLB1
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
C {devices/lab_pin.sym} 820 120 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 150 0 0 {name=l40 sig_type=std_logic lab=WD}
C {devices/lab_pin.sym} 820 180 2 0 {name=l41 sig_type=std_logic lab=PBLB}
C {devices/lab_pin.sym} 820 150 2 0 {name=l42 sig_type=std_logic lab=VDD}
T {same as the BL stack} 880 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPBLB2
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
C {devices/lab_pin.sym} 820 270 2 0 {name=l43 sig_type=std_logic lab=PBLB}
C {devices/lab_pin.sym} 780 300 0 0 {name=l44 sig_type=std_logic lab=WEN_N}
C {devices/lab_pin.sym} 820 330 2 0 {name=l45 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 820 300 2 0 {name=l46 sig_type=std_logic lab=VDD}
T {same as the BL stack} 880 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MNBLB2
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
C {devices/lab_pin.sym} 820 420 2 0 {name=l47 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 780 450 0 0 {name=l48 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 820 480 2 0 {name=l49 sig_type=std_logic lab=NBLB}
C {devices/lab_pin.sym} 820 450 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {same as the BL stack} 880 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNBLB1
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
C {devices/lab_pin.sym} 820 570 2 0 {name=l51 sig_type=std_logic lab=NBLB}
C {devices/lab_pin.sym} 780 600 0 0 {name=l52 sig_type=std_logic lab=WD}
C {devices/lab_pin.sym} 820 630 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 2 0 {name=l54 sig_type=std_logic lab=VSS}
T {same as the BL stack} 880 570 0 0 0.3 0.3 {}
