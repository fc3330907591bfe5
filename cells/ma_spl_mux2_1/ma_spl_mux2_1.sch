v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -260 0 0 {name=Msp
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N -540 -290 -540 -320 {lab=VPWR}
C {lab_pin.sym} -540 -320 3 0 {name=l1 sig_type=std_logic lab=VPWR}
N -540 -230 -540 -200 {lab=SB}
C {lab_pin.sym} -540 -200 1 0 {name=l2 sig_type=std_logic lab=SB}
N -580 -260 -620 -260 {lab=S}
C {lab_pin.sym} -620 -260 0 0 {name=l3 sig_type=std_logic lab=S}
N -540 -260 -500 -260 {lab=VPB}
C {lab_pin.sym} -500 -260 2 0 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} -560 -20 0 0 {name=Msn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N -540 -50 -540 -80 {lab=SB}
C {lab_pin.sym} -540 -80 3 0 {name=l5 sig_type=std_logic lab=SB}
N -540 10 -540 40 {lab=VGND}
C {lab_pin.sym} -540 40 1 0 {name=l6 sig_type=std_logic lab=VGND}
N -580 -20 -620 -20 {lab=S}
C {lab_pin.sym} -620 -20 0 0 {name=l7 sig_type=std_logic lab=S}
N -540 -20 -500 -20 {lab=VNB}
C {lab_pin.sym} -500 -20 2 0 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 40 0 0 {name=Mpass0
L=0.15
W=1.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N -240 10 -240 -20 {lab=N}
C {lab_pin.sym} -240 -20 3 0 {name=l9 sig_type=std_logic lab=N}
N -240 70 -240 100 {lab=A0}
C {lab_pin.sym} -240 100 1 0 {name=l10 sig_type=std_logic lab=A0}
N -280 40 -320 40 {lab=SB}
C {lab_pin.sym} -320 40 0 0 {name=l11 sig_type=std_logic lab=SB}
N -240 40 -200 40 {lab=VNB}
C {lab_pin.sym} -200 40 2 0 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 40 0 0 {name=Mpass1
L=0.15
W=1.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N -40 10 -40 -20 {lab=N}
C {lab_pin.sym} -40 -20 3 0 {name=l13 sig_type=std_logic lab=N}
N -40 70 -40 100 {lab=A1}
C {lab_pin.sym} -40 100 1 0 {name=l14 sig_type=std_logic lab=A1}
N -80 40 -120 40 {lab=S}
C {lab_pin.sym} -120 40 0 0 {name=l15 sig_type=std_logic lab=S}
N -40 40 0 40 {lab=VNB}
C {lab_pin.sym} 0 40 2 0 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 140 -260 0 0 {name=Mrestore
L=0.50
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 160 -290 160 -320 {lab=VPWR}
C {lab_pin.sym} 160 -320 3 0 {name=l17 sig_type=std_logic lab=VPWR}
N 160 -230 160 -200 {lab=N}
C {lab_pin.sym} 160 -200 1 0 {name=l18 sig_type=std_logic lab=N}
N 120 -260 80 -260 {lab=NB}
C {lab_pin.sym} 80 -260 0 0 {name=l19 sig_type=std_logic lab=NB}
N 160 -260 200 -260 {lab=VPB}
C {lab_pin.sym} 200 -260 2 0 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 340 -260 0 0 {name=Mip
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 360 -290 360 -320 {lab=VPWR}
C {lab_pin.sym} 360 -320 3 0 {name=l21 sig_type=std_logic lab=VPWR}
N 360 -230 360 -200 {lab=NB}
C {lab_pin.sym} 360 -200 1 0 {name=l22 sig_type=std_logic lab=NB}
N 320 -260 280 -260 {lab=N}
C {lab_pin.sym} 280 -260 0 0 {name=l23 sig_type=std_logic lab=N}
N 360 -260 400 -260 {lab=VPB}
C {lab_pin.sym} 400 -260 2 0 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -20 0 0 {name=Min
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 360 -50 360 -80 {lab=NB}
C {lab_pin.sym} 360 -80 3 0 {name=l25 sig_type=std_logic lab=NB}
N 360 10 360 40 {lab=VGND}
C {lab_pin.sym} 360 40 1 0 {name=l26 sig_type=std_logic lab=VGND}
N 320 -20 280 -20 {lab=N}
C {lab_pin.sym} 280 -20 0 0 {name=l27 sig_type=std_logic lab=N}
N 360 -20 400 -20 {lab=VNB}
C {lab_pin.sym} 400 -20 2 0 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=Mop
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 620 -290 620 -320 {lab=VPWR}
C {lab_pin.sym} 620 -320 3 0 {name=l29 sig_type=std_logic lab=VPWR}
N 620 -230 620 -200 {lab=X}
C {lab_pin.sym} 620 -200 1 0 {name=l30 sig_type=std_logic lab=X}
N 580 -260 540 -260 {lab=NB}
C {lab_pin.sym} 540 -260 0 0 {name=l31 sig_type=std_logic lab=NB}
N 620 -260 660 -260 {lab=VPB}
C {lab_pin.sym} 660 -260 2 0 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=Mon
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 620 -50 620 -80 {lab=X}
C {lab_pin.sym} 620 -80 3 0 {name=l33 sig_type=std_logic lab=X}
N 620 10 620 40 {lab=VGND}
C {lab_pin.sym} 620 40 1 0 {name=l34 sig_type=std_logic lab=VGND}
N 580 -20 540 -20 {lab=NB}
C {lab_pin.sym} 540 -20 0 0 {name=l35 sig_type=std_logic lab=NB}
N 620 -20 660 -20 {lab=VNB}
C {lab_pin.sym} 660 -20 2 0 {name=l36 sig_type=std_logic lab=VNB}
C {ipin.sym} -680 -460 0 0 {name=p1 lab=A0}
C {ipin.sym} -560 -460 0 0 {name=p2 lab=A1}
C {ipin.sym} -440 -460 0 0 {name=p3 lab=S}
C {iopin.sym} -320 -460 0 0 {name=p4 lab=VGND}
C {iopin.sym} -200 -460 0 0 {name=p5 lab=VNB}
C {iopin.sym} -80 -460 0 0 {name=p6 lab=VPB}
C {iopin.sym} 40 -460 0 0 {name=p7 lab=VPWR}
C {opin.sym} 160 -460 0 0 {name=p8 lab=X}
