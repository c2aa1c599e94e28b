v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1400 0 0 {name=p100 lab=MODE}
N -400 -1400 -360 -1400 {lab=MODE}
C {devices/opin.sym} -400 -1360 0 0 {name=p101 lab=VTAP}
N -400 -1360 -360 -1360 {lab=VTAP}
C {devices/opin.sym} -400 -1320 0 0 {name=p102 lab=VREF}
N -400 -1320 -360 -1320 {lab=VREF}
C {devices/iopin.sym} -400 -1280 0 0 {name=p103 lab=VDD}
N -400 -1280 -360 -1280 {lab=VDD}
C {devices/iopin.sym} -400 -1240 0 0 {name=p104 lab=VSS}
N -400 -1240 -360 -1240 {lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -130 0 -150 {lab=TAP1}
C {lab_pin.sym} 0 -150 0 1 {name=p1 sig_type=std_logic lab=TAP1}
N 0 -70 0 -50 {lab=VSS}
C {lab_pin.sym} 0 -50 0 1 {name=p2 sig_type=std_logic lab=VSS}
T {20 equal units, about 8.7 kOhm each (175 kOhm, 7 uA at 1.2 V)} 40 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -220 0 0 {name=R2
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -250 0 -270 {lab=TAP2}
C {lab_pin.sym} 0 -270 0 1 {name=p3 sig_type=std_logic lab=TAP2}
N 0 -190 0 -170 {lab=TAP1}
C {lab_pin.sym} 0 -170 0 1 {name=p4 sig_type=std_logic lab=TAP1}
C {sg13g2_pr/rppd.sym} 0 -340 0 0 {name=R3
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -370 0 -390 {lab=TAP3}
C {lab_pin.sym} 0 -390 0 1 {name=p5 sig_type=std_logic lab=TAP3}
N 0 -310 0 -290 {lab=TAP2}
C {lab_pin.sym} 0 -290 0 1 {name=p6 sig_type=std_logic lab=TAP2}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=R4
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -490 0 -510 {lab=TAP4}
C {lab_pin.sym} 0 -510 0 1 {name=p7 sig_type=std_logic lab=TAP4}
N 0 -430 0 -410 {lab=TAP3}
C {lab_pin.sym} 0 -410 0 1 {name=p8 sig_type=std_logic lab=TAP3}
C {sg13g2_pr/rppd.sym} 0 -580 0 0 {name=R5
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -610 0 -630 {lab=TAP5}
C {lab_pin.sym} 0 -630 0 1 {name=p9 sig_type=std_logic lab=TAP5}
N 0 -550 0 -530 {lab=TAP4}
C {lab_pin.sym} 0 -530 0 1 {name=p10 sig_type=std_logic lab=TAP4}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=R6
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -730 0 -750 {lab=TAP6}
C {lab_pin.sym} 0 -750 0 1 {name=p11 sig_type=std_logic lab=TAP6}
N 0 -670 0 -650 {lab=TAP5}
C {lab_pin.sym} 0 -650 0 1 {name=p12 sig_type=std_logic lab=TAP5}
C {sg13g2_pr/rppd.sym} 0 -820 0 0 {name=R7
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -850 0 -870 {lab=TAP7}
C {lab_pin.sym} 0 -870 0 1 {name=p13 sig_type=std_logic lab=TAP7}
N 0 -790 0 -770 {lab=TAP6}
C {lab_pin.sym} 0 -770 0 1 {name=p14 sig_type=std_logic lab=TAP6}
C {sg13g2_pr/rppd.sym} 0 -940 0 0 {name=R8
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -970 0 -990 {lab=TAP8}
C {lab_pin.sym} 0 -990 0 1 {name=p15 sig_type=std_logic lab=TAP8}
N 0 -910 0 -890 {lab=TAP7}
C {lab_pin.sym} 0 -890 0 1 {name=p16 sig_type=std_logic lab=TAP7}
C {sg13g2_pr/rppd.sym} 0 -1060 0 0 {name=R9
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -1090 0 -1110 {lab=TAP9}
C {lab_pin.sym} 0 -1110 0 1 {name=p17 sig_type=std_logic lab=TAP9}
N 0 -1030 0 -1010 {lab=TAP8}
C {lab_pin.sym} 0 -1010 0 1 {name=p18 sig_type=std_logic lab=TAP8}
C {sg13g2_pr/rppd.sym} 0 -1180 0 0 {name=R10
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -1210 0 -1230 {lab=TAP10}
C {lab_pin.sym} 0 -1230 0 1 {name=p19 sig_type=std_logic lab=TAP10}
N 0 -1150 0 -1130 {lab=TAP9}
C {lab_pin.sym} 0 -1130 0 1 {name=p20 sig_type=std_logic lab=TAP9}
C {sg13g2_pr/rppd.sym} 0 -1300 0 0 {name=R11
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -1330 0 -1350 {lab=TAP11}
C {lab_pin.sym} 0 -1350 0 1 {name=p21 sig_type=std_logic lab=TAP11}
N 0 -1270 0 -1250 {lab=TAP10}
C {lab_pin.sym} 0 -1250 0 1 {name=p22 sig_type=std_logic lab=TAP10}
C {sg13g2_pr/rppd.sym} 0 -1420 0 0 {name=R12
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -1450 0 -1470 {lab=TAP12}
C {lab_pin.sym} 0 -1470 0 1 {name=p23 sig_type=std_logic lab=TAP12}
N 0 -1390 0 -1370 {lab=TAP11}
C {lab_pin.sym} 0 -1370 0 1 {name=p24 sig_type=std_logic lab=TAP11}
C {sg13g2_pr/rppd.sym} 0 -1540 0 0 {name=R13
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -1570 0 -1590 {lab=TAP13}
C {lab_pin.sym} 0 -1590 0 1 {name=p25 sig_type=std_logic lab=TAP13}
N 0 -1510 0 -1490 {lab=TAP12}
C {lab_pin.sym} 0 -1490 0 1 {name=p26 sig_type=std_logic lab=TAP12}
C {sg13g2_pr/rppd.sym} 0 -1660 0 0 {name=R14
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -1690 0 -1710 {lab=TAP14}
C {lab_pin.sym} 0 -1710 0 1 {name=p27 sig_type=std_logic lab=TAP14}
N 0 -1630 0 -1610 {lab=TAP13}
C {lab_pin.sym} 0 -1610 0 1 {name=p28 sig_type=std_logic lab=TAP13}
C {sg13g2_pr/rppd.sym} 0 -1780 0 0 {name=R15
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -1810 0 -1830 {lab=TAP15}
C {lab_pin.sym} 0 -1830 0 1 {name=p29 sig_type=std_logic lab=TAP15}
N 0 -1750 0 -1730 {lab=TAP14}
C {lab_pin.sym} 0 -1730 0 1 {name=p30 sig_type=std_logic lab=TAP14}
C {sg13g2_pr/rppd.sym} 0 -1900 0 0 {name=R16
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -1930 0 -1950 {lab=TAP16}
C {lab_pin.sym} 0 -1950 0 1 {name=p31 sig_type=std_logic lab=TAP16}
N 0 -1870 0 -1850 {lab=TAP15}
C {lab_pin.sym} 0 -1850 0 1 {name=p32 sig_type=std_logic lab=TAP15}
C {sg13g2_pr/rppd.sym} 0 -2020 0 0 {name=R17
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -2050 0 -2070 {lab=TAP17}
C {lab_pin.sym} 0 -2070 0 1 {name=p33 sig_type=std_logic lab=TAP17}
N 0 -1990 0 -1970 {lab=TAP16}
C {lab_pin.sym} 0 -1970 0 1 {name=p34 sig_type=std_logic lab=TAP16}
C {sg13g2_pr/rppd.sym} 0 -2140 0 0 {name=R18
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -2170 0 -2190 {lab=TAP18}
C {lab_pin.sym} 0 -2190 0 1 {name=p35 sig_type=std_logic lab=TAP18}
N 0 -2110 0 -2090 {lab=TAP17}
C {lab_pin.sym} 0 -2090 0 1 {name=p36 sig_type=std_logic lab=TAP17}
C {sg13g2_pr/rppd.sym} 0 -2260 0 0 {name=R19
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -2290 0 -2310 {lab=TAP19}
C {lab_pin.sym} 0 -2310 0 1 {name=p37 sig_type=std_logic lab=TAP19}
N 0 -2230 0 -2210 {lab=TAP18}
C {lab_pin.sym} 0 -2210 0 1 {name=p38 sig_type=std_logic lab=TAP18}
C {sg13g2_pr/rppd.sym} 0 -2380 0 0 {name=R20
w=1u
l=33.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -2410 0 -2430 {lab=VDD}
C {lab_pin.sym} 0 -2430 0 1 {name=p39 sig_type=std_logic lab=VDD}
N 0 -2350 0 -2330 {lab=TAP19}
C {lab_pin.sym} 0 -2330 0 1 {name=p40 sig_type=std_logic lab=TAP19}
T {taps 10, 12, 13 and 15 units above VSS} -300 -1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1300 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 -1270 560 -1270 {lab=MODE_N}
C {lab_pin.sym} 560 -1270 0 1 {name=p41 sig_type=std_logic lab=MODE_N}
N 520 -1330 560 -1330 {lab=VDD}
C {lab_pin.sym} 560 -1330 0 1 {name=p42 sig_type=std_logic lab=VDD}
N 520 -1300 550 -1300 {lab=VDD}
C {lab_pin.sym} 550 -1300 0 1 {name=p43 sig_type=std_logic lab=VDD}
N 480 -1300 450 -1300 {lab=MODE}
C {lab_pin.sym} 450 -1300 0 0 {name=p44 sig_type=std_logic lab=MODE}
T {local MODE complement} 630 -1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1150 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
as=0.145p
ad=0.145p
ps=1.58u
pd=1.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 -1180 560 -1180 {lab=MODE_N}
C {lab_pin.sym} 560 -1180 0 1 {name=p45 sig_type=std_logic lab=MODE_N}
N 520 -1120 560 -1120 {lab=VSS}
C {lab_pin.sym} 560 -1120 0 1 {name=p46 sig_type=std_logic lab=VSS}
N 520 -1150 550 -1150 {lab=VSS}
C {lab_pin.sym} 550 -1150 0 1 {name=p47 sig_type=std_logic lab=VSS}
N 480 -1150 450 -1150 {lab=MODE}
C {lab_pin.sym} 450 -1150 0 0 {name=p48 sig_type=std_logic lab=MODE}
T {drives only the selector gates} 630 -1195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -950 0 0 {name=M3
l=0.13u
w=5u
ng=1
m=1
as=1.45p
ad=1.45p
ps=10.58u
pd=10.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 -980 560 -980 {lab=TAP12}
C {lab_pin.sym} 560 -980 0 1 {name=p49 sig_type=std_logic lab=TAP12}
N 520 -920 560 -920 {lab=VTAP}
C {lab_pin.sym} 560 -920 0 1 {name=p50 sig_type=std_logic lab=VTAP}
N 520 -950 550 -950 {lab=VSS}
C {lab_pin.sym} 550 -950 0 1 {name=p51 sig_type=std_logic lab=VSS}
N 480 -950 450 -950 {lab=MODE}
C {lab_pin.sym} 450 -950 0 0 {name=p52 sig_type=std_logic lab=MODE}
T {5 um selectors: VREF within 1 mV 1 us after a MODE change at ss, -40 C} 630 -995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=M4
l=0.13u
w=5u
ng=1
m=1
as=1.45p
ad=1.45p
ps=10.58u
pd=10.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 -770 560 -770 {lab=TAP12}
C {lab_pin.sym} 560 -770 0 1 {name=p53 sig_type=std_logic lab=TAP12}
N 520 -830 560 -830 {lab=VTAP}
C {lab_pin.sym} 560 -830 0 1 {name=p54 sig_type=std_logic lab=VTAP}
N 520 -800 550 -800 {lab=VDD}
C {lab_pin.sym} 550 -800 0 1 {name=p55 sig_type=std_logic lab=VDD}
N 480 -800 450 -800 {lab=MODE_N}
C {lab_pin.sym} 450 -800 0 0 {name=p56 sig_type=std_logic lab=MODE_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -650 0 0 {name=M5
l=0.13u
w=5u
ng=1
m=1
as=1.45p
ad=1.45p
ps=10.58u
pd=10.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 -680 560 -680 {lab=TAP15}
C {lab_pin.sym} 560 -680 0 1 {name=p57 sig_type=std_logic lab=TAP15}
N 520 -620 560 -620 {lab=VTAP}
C {lab_pin.sym} 560 -620 0 1 {name=p58 sig_type=std_logic lab=VTAP}
N 520 -650 550 -650 {lab=VSS}
C {lab_pin.sym} 550 -650 0 1 {name=p59 sig_type=std_logic lab=VSS}
N 480 -650 450 -650 {lab=MODE_N}
C {lab_pin.sym} 450 -650 0 0 {name=p60 sig_type=std_logic lab=MODE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M6
l=0.13u
w=5u
ng=1
m=1
as=1.45p
ad=1.45p
ps=10.58u
pd=10.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 -470 560 -470 {lab=TAP15}
C {lab_pin.sym} 560 -470 0 1 {name=p61 sig_type=std_logic lab=TAP15}
N 520 -530 560 -530 {lab=VTAP}
C {lab_pin.sym} 560 -530 0 1 {name=p62 sig_type=std_logic lab=VTAP}
N 520 -500 550 -500 {lab=VDD}
C {lab_pin.sym} 550 -500 0 1 {name=p63 sig_type=std_logic lab=VDD}
N 480 -500 450 -500 {lab=MODE}
C {lab_pin.sym} 450 -500 0 0 {name=p64 sig_type=std_logic lab=MODE}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=M7
l=0.13u
w=5u
ng=1
m=1
as=1.45p
ad=1.45p
ps=10.58u
pd=10.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 -380 560 -380 {lab=TAP10}
C {lab_pin.sym} 560 -380 0 1 {name=p65 sig_type=std_logic lab=TAP10}
N 520 -320 560 -320 {lab=VREF}
C {lab_pin.sym} 560 -320 0 1 {name=p66 sig_type=std_logic lab=VREF}
N 520 -350 550 -350 {lab=VSS}
C {lab_pin.sym} 550 -350 0 1 {name=p67 sig_type=std_logic lab=VSS}
N 480 -350 450 -350 {lab=MODE}
C {lab_pin.sym} 450 -350 0 0 {name=p68 sig_type=std_logic lab=MODE}
T {MODE=1 margin: VTAP at 12, VREF at 10; MODE=0 fast: 15 and 13} 630 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M8
l=0.13u
w=5u
ng=1
m=1
as=1.45p
ad=1.45p
ps=10.58u
pd=10.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 -170 560 -170 {lab=TAP10}
C {lab_pin.sym} 560 -170 0 1 {name=p69 sig_type=std_logic lab=TAP10}
N 520 -230 560 -230 {lab=VREF}
C {lab_pin.sym} 560 -230 0 1 {name=p70 sig_type=std_logic lab=VREF}
N 520 -200 550 -200 {lab=VDD}
C {lab_pin.sym} 550 -200 0 1 {name=p71 sig_type=std_logic lab=VDD}
N 480 -200 450 -200 {lab=MODE_N}
C {lab_pin.sym} 450 -200 0 0 {name=p72 sig_type=std_logic lab=MODE_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=M9
l=0.13u
w=5u
ng=1
m=1
as=1.45p
ad=1.45p
ps=10.58u
pd=10.58u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 -80 560 -80 {lab=TAP13}
C {lab_pin.sym} 560 -80 0 1 {name=p73 sig_type=std_logic lab=TAP13}
N 520 -20 560 -20 {lab=VREF}
C {lab_pin.sym} 560 -20 0 1 {name=p74 sig_type=std_logic lab=VREF}
N 520 -50 550 -50 {lab=VSS}
C {lab_pin.sym} 550 -50 0 1 {name=p75 sig_type=std_logic lab=VSS}
N 480 -50 450 -50 {lab=MODE_N}
C {lab_pin.sym} 450 -50 0 0 {name=p76 sig_type=std_logic lab=MODE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=M10
l=0.13u
w=5u
ng=1
m=1
as=1.45p
ad=1.45p
ps=10.58u
pd=10.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 130 560 130 {lab=TAP13}
C {lab_pin.sym} 560 130 0 1 {name=p77 sig_type=std_logic lab=TAP13}
N 520 70 560 70 {lab=VREF}
C {lab_pin.sym} 560 70 0 1 {name=p78 sig_type=std_logic lab=VREF}
N 520 100 550 100 {lab=VDD}
C {lab_pin.sym} 550 100 0 1 {name=p79 sig_type=std_logic lab=VDD}
N 480 100 450 100 {lab=MODE}
C {lab_pin.sym} 450 100 0 0 {name=p80 sig_type=std_logic lab=MODE}
C {sg13g2_pr/cap_cmim.sym} 1300 -900 0 0 {name=C1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
N 1300 -930 1300 -950 {lab=VREF}
C {lab_pin.sym} 1300 -950 0 1 {name=p81 sig_type=std_logic lab=VREF}
N 1300 -870 1300 -850 {lab=VSS}
C {lab_pin.sym} 1300 -850 0 1 {name=p82 sig_type=std_logic lab=VSS}
T {2 pF VREF decoupling against sense-amplifier sampling} 1340 -912 0 0 0.2 0.2 {}
T {written by tools/schematics/pregen_blocks.py, do not edit} -400 -1500 0 0 0.2 0.2 {}
