v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -150 0 0 {name=p1 lab=PRE_N}
C {devices/ipin.sym} -100 20 0 0 {name=p5 lab=HOLD}
C {devices/iopin.sym} 120 -260 3 0 {name=p2 lab=VPC}
C {devices/iopin.sym} 320 -80 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} 280 -150 0 0 {name=p4 lab=VDD}
T {precharge switch and its kick dummy} 160 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MPC
l=0.13u
w=6.0u
ng=1
m=1
as=1.74p
ad=1.74p
ps=12.58u
pd=12.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {passes 0.6 VDD at ss and -40 C, BL from 0 to
within 5 mV of VPC in 1.4 ns} 150 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 20 0 0 {name=MDUM
l=0.13u
w=3u
ng=1
m=1
as=0.8700p
ad=0.8700p
ps=6.58u
pd=6.58u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
T {dummy, half of MPC: source and drain on BL, so its
channel takes back the charge that MPC's channel
and overlap put on BL as PRE_N rises. HOLD comes
from the sense amplifier's latch: low from the end
of precharge until SAE, so the cell is read at VPC} 150 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 20 2 1 {name=l1 sig_type=std_logic lab=VDD}
N 120 -260 120 -180 {lab=VPC}
N 120 -150 280 -150 {lab=VDD}
N -100 -150 80 -150 {lab=PRE_N}
N 120 -120 120 -80 {lab=BL}
N 120 -80 200 -80 {lab=BL}
N 200 -80 320 -80 {lab=BL}
N 120 -80 120 -10 {lab=BL}
N 120 50 120 80 {lab=BL}
N 120 80 200 80 {lab=BL}
N 200 80 200 -80 {lab=BL}
N -100 20 80 20 {lab=HOLD}
