v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by tools/schematics/sense_path.py, do not edit} -200 -320 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=SAE_FAST}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=SAE_MARGIN}
C {devices/opin.sym} -200 -80 0 0 {name=p4 lab=SAE}
C {devices/iopin.sym} -200 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1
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
C {devices/lab_pin.sym} 120 -230 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 120 -170 2 0 {name=l3 lab=clk_n}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l4 lab=VDD}
T {local CLK inverse, kept small because CLK also drives two AOI gates} 40 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M2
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
C {devices/lab_pin.sym} 540 -230 2 0 {name=l5 lab=clk_n}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 540 -170 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 540 -200 2 0 {name=l8 lab=VSS}
T {local CLK inverse} 460 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -200 0 0 {name=M3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.8700p
ad=0.8700p
ps=6.58u
pd=6.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 960 -230 2 0 {name=l9 lab=sae_n}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l10 lab=clk_n}
C {devices/lab_pin.sym} 960 -170 2 0 {name=l11 lab=fast_mid}
C {devices/lab_pin.sym} 960 -200 2 0 {name=l12 lab=VSS}
T {AOI fast-mode stack, clock on top} 880 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -200 0 0 {name=M4
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.8700p
ad=0.8700p
ps=6.58u
pd=6.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 -230 2 0 {name=l13 lab=fast_mid}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l14 lab=SAE_FAST}
C {devices/lab_pin.sym} 1380 -170 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1380 -200 2 0 {name=l16 lab=VSS}
T {AOI fast-mode stack} 1300 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=M5
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.8700p
ad=0.8700p
ps=6.58u
pd=6.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 120 -10 2 0 {name=l17 lab=sae_n}
C {devices/lab_pin.sym} 80 20 0 0 {name=l18 lab=CLK}
C {devices/lab_pin.sym} 120 50 2 0 {name=l19 lab=margin_mid}
C {devices/lab_pin.sym} 120 20 2 0 {name=l20 lab=VSS}
T {AOI margin-mode stack, clock on top} 40 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 20 0 0 {name=M6
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.8700p
ad=0.8700p
ps=6.58u
pd=6.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 540 -10 2 0 {name=l21 lab=margin_mid}
C {devices/lab_pin.sym} 500 20 0 0 {name=l22 lab=SAE_MARGIN}
C {devices/lab_pin.sym} 540 50 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 540 20 2 0 {name=l24 lab=VSS}
T {AOI margin-mode stack} 460 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 20 0 0 {name=M7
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
C {devices/lab_pin.sym} 960 -10 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 920 20 0 0 {name=l26 lab=SAE_FAST}
C {devices/lab_pin.sym} 960 50 2 0 {name=l27 lab=pull_mid}
C {devices/lab_pin.sym} 960 20 2 0 {name=l28 lab=VDD}
T {AOI pull-up, SAE fall is not critical} 880 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 20 0 0 {name=M8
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
C {devices/lab_pin.sym} 1380 -10 2 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l30 lab=clk_n}
C {devices/lab_pin.sym} 1380 50 2 0 {name=l31 lab=pull_mid}
C {devices/lab_pin.sym} 1380 20 2 0 {name=l32 lab=VDD}
T {AOI pull-up} 1300 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 240 0 0 {name=M9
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
C {devices/lab_pin.sym} 120 210 2 0 {name=l33 lab=pull_mid}
C {devices/lab_pin.sym} 80 240 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 120 270 2 0 {name=l35 lab=sae_n}
C {devices/lab_pin.sym} 120 240 2 0 {name=l36 lab=VDD}
T {AOI pull-up} 40 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=M10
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
C {devices/lab_pin.sym} 540 210 2 0 {name=l37 lab=pull_mid}
C {devices/lab_pin.sym} 500 240 0 0 {name=l38 lab=SAE_MARGIN}
C {devices/lab_pin.sym} 540 270 2 0 {name=l39 lab=sae_n}
C {devices/lab_pin.sym} 540 240 2 0 {name=l40 lab=VDD}
T {AOI pull-up} 460 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 240 0 0 {name=M11
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.6400p
ad=4.6400p
ps=32.58u
pd=32.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 960 210 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 920 240 0 0 {name=l42 lab=sae_n}
C {devices/lab_pin.sym} 960 270 2 0 {name=l43 lab=SAE}
C {devices/lab_pin.sym} 960 240 2 0 {name=l44 lab=VDD}
T {16 amplifiers at 5.6 fF plus wire, SAE at 0.25 ns at ss} 880 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 240 0 0 {name=M12
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.7400p
ad=1.7400p
ps=12.58u
pd=12.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 1380 210 2 0 {name=l45 lab=SAE}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l46 lab=sae_n}
C {devices/lab_pin.sym} 1380 270 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1380 240 2 0 {name=l48 lab=VSS}
T {reset edge, not timed} 1300 285 0 0 0.2 0.2 {}
