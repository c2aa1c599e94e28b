v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -800 0 0 {name=p100 lab=INP}
N -500 -800 -460 -800 {lab=INP}
C {devices/ipin.sym} -500 -760 0 0 {name=p101 lab=INN}
N -500 -760 -460 -760 {lab=INN}
C {devices/opin.sym} -500 -720 0 0 {name=p102 lab=OUT}
N -500 -720 -460 -720 {lab=OUT}
C {devices/ipin.sym} -500 -680 0 0 {name=p103 lab=NBIAS}
N -500 -680 -460 -680 {lab=NBIAS}
C {devices/iopin.sym} -500 -640 0 0 {name=p104 lab=VDD}
N -500 -640 -460 -640 {lab=VDD}
C {devices/iopin.sym} -500 -600 0 0 {name=p105 lab=VSS}
N -500 -600 -460 -600 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=M3
l=0.4u
w=21.2u
ng=8
m=1
as=3.047p
ad=2.014p
ps=28.8u
pd=22.72u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -420 60 -420 {lab=MIR}
C {lab_pin.sym} 60 -420 0 1 {name=p1 sig_type=std_logic lab=MIR}
N 20 -480 60 -480 {lab=VDD}
C {lab_pin.sym} 60 -480 0 1 {name=p2 sig_type=std_logic lab=VDD}
N 20 -450 50 -450 {lab=VDD}
C {lab_pin.sym} 50 -450 0 1 {name=p3 sig_type=std_logic lab=VDD}
N -20 -450 -50 -450 {lab=MIR}
C {lab_pin.sym} -50 -450 0 0 {name=p4 sig_type=std_logic lab=MIR}
T {4 load units, L = 0.4 um for matching} 130 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=M4
l=0.4u
w=18.55u
ng=7
m=1
as=2.279p
ad=2.279p
ps=22.92u
pd=22.92u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 -420 460 -420 {lab=X}
C {lab_pin.sym} 460 -420 0 1 {name=p5 sig_type=std_logic lab=X}
N 420 -480 460 -480 {lab=VDD}
C {lab_pin.sym} 460 -480 0 1 {name=p6 sig_type=std_logic lab=VDD}
N 420 -450 450 -450 {lab=VDD}
C {lab_pin.sym} 450 -450 0 1 {name=p7 sig_type=std_logic lab=VDD}
N 380 -450 350 -450 {lab=MIR}
C {lab_pin.sym} 350 -450 0 0 {name=p8 sig_type=std_logic lab=MIR}
T {3.5 units mirrored, so M5 carries 1/16 of the tail} 530 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -450 0 0 {name=M5
l=0.15u
w=2u
ng=1
m=1
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 820 -420 860 -420 {lab=X}
C {lab_pin.sym} 860 -420 0 1 {name=p9 sig_type=std_logic lab=X}
N 820 -480 860 -480 {lab=VDD}
C {lab_pin.sym} 860 -480 0 1 {name=p10 sig_type=std_logic lab=VDD}
N 820 -450 850 -450 {lab=VDD}
C {lab_pin.sym} 850 -450 0 1 {name=p11 sig_type=std_logic lab=VDD}
N 780 -450 750 -450 {lab=X}
C {lab_pin.sym} 750 -450 0 0 {name=p12 sig_type=std_logic lab=X}
T {diode, first-stage gain about 15; L of M6 so the pair tracks} 930 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M2
l=0.5u
w=20u
ng=4
m=1
as=3.85p
ad=1.9p
ps=31.54u
pd=20.76u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -280 60 -280 {lab=MIR}
C {lab_pin.sym} 60 -280 0 1 {name=p13 sig_type=std_logic lab=MIR}
N 20 -220 60 -220 {lab=TAIL}
C {lab_pin.sym} 60 -220 0 1 {name=p14 sig_type=std_logic lab=TAIL}
N 20 -250 50 -250 {lab=VSS}
C {lab_pin.sym} 50 -250 0 1 {name=p15 sig_type=std_logic lab=VSS}
N -20 -250 -50 -250 {lab=INN}
C {lab_pin.sym} -50 -250 0 0 {name=p16 sig_type=std_logic lab=INN}
T {weak inversion pair, area for offset} 130 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=M1
l=0.5u
w=20u
ng=4
m=1
as=3.85p
ad=1.9p
ps=31.54u
pd=20.76u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 -280 460 -280 {lab=X}
C {lab_pin.sym} 460 -280 0 1 {name=p17 sig_type=std_logic lab=X}
N 420 -220 460 -220 {lab=TAIL}
C {lab_pin.sym} 460 -220 0 1 {name=p18 sig_type=std_logic lab=TAIL}
N 420 -250 450 -250 {lab=VSS}
C {lab_pin.sym} 450 -250 0 1 {name=p19 sig_type=std_logic lab=VSS}
N 380 -250 350 -250 {lab=INP}
C {lab_pin.sym} 350 -250 0 0 {name=p20 sig_type=std_logic lab=INP}
T {matches M2} 530 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=M8
l=1u
w=10u
ng=5
m=1
as=1.34p
ad=1.34p
ps=13.34u
pd=13.34u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 220 -80 260 -80 {lab=TAIL}
C {lab_pin.sym} 260 -80 0 1 {name=p21 sig_type=std_logic lab=TAIL}
N 220 -20 260 -20 {lab=VSS}
C {lab_pin.sym} 260 -20 0 1 {name=p22 sig_type=std_logic lab=VSS}
N 220 -50 250 -50 {lab=VSS}
C {lab_pin.sym} 250 -50 0 1 {name=p23 sig_type=std_logic lab=VSS}
N 180 -50 150 -50 {lab=NBIAS}
C {lab_pin.sym} 150 -50 0 0 {name=p24 sig_type=std_logic lab=NBIAS}
T {5 bias units, about 50 uA at tt} 330 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -450 0 0 {name=M6
l=0.15u
w=32u
ng=16
m=1
as=3.82p
ad=3.04p
ps=39.82u
pd=35.04u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 -420 1260 -420 {lab=OUT}
C {lab_pin.sym} 1260 -420 0 1 {name=p25 sig_type=std_logic lab=OUT}
N 1220 -480 1260 -480 {lab=VDD}
C {lab_pin.sym} 1260 -480 0 1 {name=p26 sig_type=std_logic lab=VDD}
N 1220 -450 1250 -450 {lab=VDD}
C {lab_pin.sym} 1250 -450 0 1 {name=p27 sig_type=std_logic lab=VDD}
N 1180 -450 1150 -450 {lab=X}
C {lab_pin.sym} 1150 -450 0 0 {name=p28 sig_type=std_logic lab=X}
T {16 copies of M5, so at balance it carries the tail current} 1330 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=M7
l=1u
w=10u
ng=5
m=1
as=1.34p
ad=1.34p
ps=13.34u
pd=13.34u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 -280 1260 -280 {lab=OUT}
C {lab_pin.sym} 1260 -280 0 1 {name=p29 sig_type=std_logic lab=OUT}
N 1220 -220 1260 -220 {lab=VSS}
C {lab_pin.sym} 1260 -220 0 1 {name=p30 sig_type=std_logic lab=VSS}
N 1220 -250 1250 -250 {lab=VSS}
C {lab_pin.sym} 1250 -250 0 1 {name=p31 sig_type=std_logic lab=VSS}
N 1180 -250 1150 -250 {lab=NBIAS}
C {lab_pin.sym} 1150 -250 0 0 {name=p32 sig_type=std_logic lab=NBIAS}
T {class-A sink equal to the tail, no systematic offset} 1330 -295 0 0 0.2 0.2 {}
T {written by tools/schematics/pregen_blocks.py, do not edit} -400 -1500 0 0 0.2 0.2 {}
