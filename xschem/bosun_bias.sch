v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -700 0 0 {name=p100 lab=NBIAS}
N -400 -700 -360 -700 {lab=NBIAS}
C {devices/iopin.sym} -400 -660 0 0 {name=p101 lab=VDD}
N -400 -660 -360 -660 {lab=VDD}
C {devices/iopin.sym} -400 -620 0 0 {name=p102 lab=VSS}
N -400 -620 -360 -620 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3
l=1u
w=4u
ng=1
m=1
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -370 60 -370 {lab=PG}
C {lab_pin.sym} 60 -370 0 1 {name=p1 sig_type=std_logic lab=PG}
N 20 -430 60 -430 {lab=VDD}
C {lab_pin.sym} 60 -430 0 1 {name=p2 sig_type=std_logic lab=VDD}
N 20 -400 50 -400 {lab=VDD}
C {lab_pin.sym} 50 -400 0 1 {name=p3 sig_type=std_logic lab=VDD}
N -20 -400 -50 -400 {lab=PG}
C {lab_pin.sym} -50 -400 0 0 {name=p4 sig_type=std_logic lab=PG}
T {long L mirror for output resistance} 130 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M4
l=1u
w=4u
ng=1
m=1
as=1.16p
ad=1.16p
ps=8.58u
pd=8.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 -370 460 -370 {lab=NBIAS}
C {lab_pin.sym} 460 -370 0 1 {name=p5 sig_type=std_logic lab=NBIAS}
N 420 -430 460 -430 {lab=VDD}
C {lab_pin.sym} 460 -430 0 1 {name=p6 sig_type=std_logic lab=VDD}
N 420 -400 450 -400 {lab=VDD}
C {lab_pin.sym} 450 -400 0 1 {name=p7 sig_type=std_logic lab=VDD}
N 380 -400 350 -400 {lab=PG}
C {lab_pin.sym} 350 -400 0 0 {name=p8 sig_type=std_logic lab=PG}
T {matches M3} 530 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2
l=1u
w=8u
ng=4
m=1
as=1.54p
ad=0.76p
ps=13.54u
pd=8.76u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -230 60 -230 {lab=PG}
C {lab_pin.sym} 60 -230 0 1 {name=p9 sig_type=std_logic lab=PG}
N 20 -170 60 -170 {lab=RS}
C {lab_pin.sym} 60 -170 0 1 {name=p10 sig_type=std_logic lab=RS}
N 20 -200 50 -200 {lab=VSS}
C {lab_pin.sym} 50 -200 0 1 {name=p11 sig_type=std_logic lab=VSS}
N -20 -200 -50 -200 {lab=NBIAS}
C {lab_pin.sym} -50 -200 0 0 {name=p12 sig_type=std_logic lab=NBIAS}
T {K = 4 units of M1} 130 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M1
l=1u
w=2u
ng=1
m=1
as=0.58p
ad=0.58p
ps=4.58u
pd=4.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 -230 460 -230 {lab=NBIAS}
C {lab_pin.sym} 460 -230 0 1 {name=p13 sig_type=std_logic lab=NBIAS}
N 420 -170 460 -170 {lab=VSS}
C {lab_pin.sym} 460 -170 0 1 {name=p14 sig_type=std_logic lab=VSS}
N 420 -200 450 -200 {lab=VSS}
C {lab_pin.sym} 450 -200 0 1 {name=p15 sig_type=std_logic lab=VSS}
N 380 -200 350 -200 {lab=NBIAS}
C {lab_pin.sym} 350 -200 0 0 {name=p16 sig_type=std_logic lab=NBIAS}
T {unit device, copied by the OTA tail and sink} 530 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=1u
l=20u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -30 0 -50 {lab=RS}
C {lab_pin.sym} 0 -50 0 1 {name=p17 sig_type=std_logic lab=RS}
N 0 30 0 50 {lab=RMID}
C {lab_pin.sym} 0 50 0 1 {name=p18 sig_type=std_logic lab=RMID}
T {RS about 10 kOhm, 10 uA per branch at tt} 40 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R2
w=1u
l=20u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 130 0 110 {lab=RMID}
C {lab_pin.sym} 0 110 0 1 {name=p19 sig_type=std_logic lab=RMID}
N 0 190 0 210 {lab=VSS}
C {lab_pin.sym} 0 210 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {second half of RS} 40 148 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M5
l=10u
w=0.3u
ng=1
m=1
as=0.087p
ad=0.087p
ps=1.18u
pd=1.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 -370 960 -370 {lab=START}
C {lab_pin.sym} 960 -370 0 1 {name=p21 sig_type=std_logic lab=START}
N 920 -430 960 -430 {lab=VDD}
C {lab_pin.sym} 960 -430 0 1 {name=p22 sig_type=std_logic lab=VDD}
N 920 -400 950 -400 {lab=VDD}
C {lab_pin.sym} 950 -400 0 1 {name=p23 sig_type=std_logic lab=VDD}
N 880 -400 850 -400 {lab=VSS}
C {lab_pin.sym} 850 -400 0 0 {name=p24 sig_type=std_logic lab=VSS}
T {start-up: weak pull-up, under 1 uA} 1030 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M6
l=0.5u
w=1u
ng=1
m=1
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 -230 960 -230 {lab=START}
C {lab_pin.sym} 960 -230 0 1 {name=p25 sig_type=std_logic lab=START}
N 920 -170 960 -170 {lab=VSS}
C {lab_pin.sym} 960 -170 0 1 {name=p26 sig_type=std_logic lab=VSS}
N 920 -200 950 -200 {lab=VSS}
C {lab_pin.sym} 950 -200 0 1 {name=p27 sig_type=std_logic lab=VSS}
N 880 -200 850 -200 {lab=NBIAS}
C {lab_pin.sym} 850 -200 0 0 {name=p28 sig_type=std_logic lab=NBIAS}
T {pulls START low once NBIAS is up} 1030 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M7
l=0.5u
w=1u
ng=1
m=1
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 -30 960 -30 {lab=PG}
C {lab_pin.sym} 960 -30 0 1 {name=p29 sig_type=std_logic lab=PG}
N 920 30 960 30 {lab=NBIAS}
C {lab_pin.sym} 960 30 0 1 {name=p30 sig_type=std_logic lab=NBIAS}
N 920 0 950 0 {lab=VSS}
C {lab_pin.sym} 950 0 0 1 {name=p31 sig_type=std_logic lab=VSS}
N 880 0 850 0 {lab=START}
C {lab_pin.sym} 850 0 0 0 {name=p32 sig_type=std_logic lab=START}
T {kicks current into M1 while START is high} 1030 -45 0 0 0.2 0.2 {}
T {written by tools/schematics/pregen_blocks.py, do not edit} -400 -1500 0 0 0.2 0.2 {}
