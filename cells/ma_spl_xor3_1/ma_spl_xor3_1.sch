v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -260 0 0 {name=Map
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
N -540 -290 -540 -320 {lab=VPWR}
C {lab_pin.sym} -540 -320 3 0 {name=l1 sig_type=std_logic lab=VPWR}
N -540 -230 -540 -200 {lab=AB}
C {lab_pin.sym} -540 -200 1 0 {name=l2 sig_type=std_logic lab=AB}
N -580 -260 -620 -260 {lab=A}
C {lab_pin.sym} -620 -260 0 0 {name=l3 sig_type=std_logic lab=A}
N -540 -260 -500 -260 {lab=VPB}
C {lab_pin.sym} -500 -260 2 0 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} -360 -20 0 0 {name=Man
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
N -340 -50 -340 -80 {lab=AB}
C {lab_pin.sym} -340 -80 3 0 {name=l5 sig_type=std_logic lab=AB}
N -340 10 -340 40 {lab=VGND}
C {lab_pin.sym} -340 40 1 0 {name=l6 sig_type=std_logic lab=VGND}
N -380 -20 -420 -20 {lab=A}
C {lab_pin.sym} -420 -20 0 0 {name=l7 sig_type=std_logic lab=A}
N -340 -20 -300 -20 {lab=VNB}
C {lab_pin.sym} -300 -20 2 0 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} -160 -260 0 0 {name=Mbp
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
N -140 -290 -140 -320 {lab=VPWR}
C {lab_pin.sym} -140 -320 3 0 {name=l9 sig_type=std_logic lab=VPWR}
N -140 -230 -140 -200 {lab=BB}
C {lab_pin.sym} -140 -200 1 0 {name=l10 sig_type=std_logic lab=BB}
N -180 -260 -220 -260 {lab=B}
C {lab_pin.sym} -220 -260 0 0 {name=l11 sig_type=std_logic lab=B}
N -140 -260 -100 -260 {lab=VPB}
C {lab_pin.sym} -100 -260 2 0 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 40 -20 0 0 {name=Mbn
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
N 60 -50 60 -80 {lab=BB}
C {lab_pin.sym} 60 -80 3 0 {name=l13 sig_type=std_logic lab=BB}
N 60 10 60 40 {lab=VGND}
C {lab_pin.sym} 60 40 1 0 {name=l14 sig_type=std_logic lab=VGND}
N 20 -20 -20 -20 {lab=B}
C {lab_pin.sym} -20 -20 0 0 {name=l15 sig_type=std_logic lab=B}
N 60 -20 100 -20 {lab=VNB}
C {lab_pin.sym} 100 -20 2 0 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 240 -260 0 0 {name=Mcp
L=0.15
W=1.26
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 260 -290 260 -320 {lab=VPWR}
C {lab_pin.sym} 260 -320 3 0 {name=l17 sig_type=std_logic lab=VPWR}
N 260 -230 260 -200 {lab=CB}
C {lab_pin.sym} 260 -200 1 0 {name=l18 sig_type=std_logic lab=CB}
N 220 -260 180 -260 {lab=C}
C {lab_pin.sym} 180 -260 0 0 {name=l19 sig_type=std_logic lab=C}
N 260 -260 300 -260 {lab=VPB}
C {lab_pin.sym} 300 -260 2 0 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 440 -20 0 0 {name=Mcn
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
N 460 -50 460 -80 {lab=CB}
C {lab_pin.sym} 460 -80 3 0 {name=l21 sig_type=std_logic lab=CB}
N 460 10 460 40 {lab=VGND}
C {lab_pin.sym} 460 40 1 0 {name=l22 sig_type=std_logic lab=VGND}
N 420 -20 380 -20 {lab=C}
C {lab_pin.sym} 380 -20 0 0 {name=l23 sig_type=std_logic lab=C}
N 460 -20 500 -20 {lab=VNB}
C {lab_pin.sym} 500 -20 2 0 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -20 0 0 {name=Mpass_b11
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
N 660 -50 660 -80 {lab=N1}
C {lab_pin.sym} 660 -80 3 0 {name=l25 sig_type=std_logic lab=N1}
N 660 10 660 40 {lab=C}
C {lab_pin.sym} 660 40 1 0 {name=l26 sig_type=std_logic lab=C}
N 620 -20 580 -20 {lab=B}
C {lab_pin.sym} 580 -20 0 0 {name=l27 sig_type=std_logic lab=B}
N 660 -20 700 -20 {lab=VNB}
C {lab_pin.sym} 700 -20 2 0 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -20 0 0 {name=Mpass_b10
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
N 860 -50 860 -80 {lab=N1}
C {lab_pin.sym} 860 -80 3 0 {name=l29 sig_type=std_logic lab=N1}
N 860 10 860 40 {lab=CB}
C {lab_pin.sym} 860 40 1 0 {name=l30 sig_type=std_logic lab=CB}
N 820 -20 780 -20 {lab=BB}
C {lab_pin.sym} 780 -20 0 0 {name=l31 sig_type=std_logic lab=BB}
N 860 -20 900 -20 {lab=VNB}
C {lab_pin.sym} 900 -20 2 0 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -20 0 0 {name=Mpass_b01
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
N 1060 -50 1060 -80 {lab=N0}
C {lab_pin.sym} 1060 -80 3 0 {name=l33 sig_type=std_logic lab=N0}
N 1060 10 1060 40 {lab=CB}
C {lab_pin.sym} 1060 40 1 0 {name=l34 sig_type=std_logic lab=CB}
N 1020 -20 980 -20 {lab=B}
C {lab_pin.sym} 980 -20 0 0 {name=l35 sig_type=std_logic lab=B}
N 1060 -20 1100 -20 {lab=VNB}
C {lab_pin.sym} 1100 -20 2 0 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -20 0 0 {name=Mpass_b00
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
N 1260 -50 1260 -80 {lab=N0}
C {lab_pin.sym} 1260 -80 3 0 {name=l37 sig_type=std_logic lab=N0}
N 1260 10 1260 40 {lab=C}
C {lab_pin.sym} 1260 40 1 0 {name=l38 sig_type=std_logic lab=C}
N 1220 -20 1180 -20 {lab=BB}
C {lab_pin.sym} 1180 -20 0 0 {name=l39 sig_type=std_logic lab=BB}
N 1260 -20 1300 -20 {lab=VNB}
C {lab_pin.sym} 1300 -20 2 0 {name=l40 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 580 0 0 {name=Mpass_a1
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
N -540 550 -540 520 {lab=N}
C {lab_pin.sym} -540 520 3 0 {name=l41 sig_type=std_logic lab=N}
N -540 610 -540 640 {lab=N1}
C {lab_pin.sym} -540 640 1 0 {name=l42 sig_type=std_logic lab=N1}
N -580 580 -620 580 {lab=A}
C {lab_pin.sym} -620 580 0 0 {name=l43 sig_type=std_logic lab=A}
N -540 580 -500 580 {lab=VNB}
C {lab_pin.sym} -500 580 2 0 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 580 0 0 {name=Mpass_a0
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
N -340 550 -340 520 {lab=N}
C {lab_pin.sym} -340 520 3 0 {name=l45 sig_type=std_logic lab=N}
N -340 610 -340 640 {lab=N0}
C {lab_pin.sym} -340 640 1 0 {name=l46 sig_type=std_logic lab=N0}
N -380 580 -420 580 {lab=AB}
C {lab_pin.sym} -420 580 0 0 {name=l47 sig_type=std_logic lab=AB}
N -340 580 -300 580 {lab=VNB}
C {lab_pin.sym} -300 580 2 0 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} -160 340 0 0 {name=Mrestore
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
N -140 310 -140 280 {lab=VPWR}
C {lab_pin.sym} -140 280 3 0 {name=l49 sig_type=std_logic lab=VPWR}
N -140 370 -140 400 {lab=N}
C {lab_pin.sym} -140 400 1 0 {name=l50 sig_type=std_logic lab=N}
N -180 340 -220 340 {lab=NB}
C {lab_pin.sym} -220 340 0 0 {name=l51 sig_type=std_logic lab=NB}
N -140 340 -100 340 {lab=VPB}
C {lab_pin.sym} -100 340 2 0 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 40 340 0 0 {name=Mip
L=0.2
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
N 60 310 60 280 {lab=VPWR}
C {lab_pin.sym} 60 280 3 0 {name=l53 sig_type=std_logic lab=VPWR}
N 60 370 60 400 {lab=NB}
C {lab_pin.sym} 60 400 1 0 {name=l54 sig_type=std_logic lab=NB}
N 20 340 -20 340 {lab=N}
C {lab_pin.sym} -20 340 0 0 {name=l55 sig_type=std_logic lab=N}
N 60 340 100 340 {lab=VPB}
C {lab_pin.sym} 100 340 2 0 {name=l56 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 580 0 0 {name=Min
L=0.15
W=4.0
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
N 260 550 260 520 {lab=NB}
C {lab_pin.sym} 260 520 3 0 {name=l57 sig_type=std_logic lab=NB}
N 260 610 260 640 {lab=VGND}
C {lab_pin.sym} 260 640 1 0 {name=l58 sig_type=std_logic lab=VGND}
N 220 580 180 580 {lab=N}
C {lab_pin.sym} 180 580 0 0 {name=l59 sig_type=std_logic lab=N}
N 260 580 300 580 {lab=VNB}
C {lab_pin.sym} 300 580 2 0 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 440 340 0 0 {name=Mop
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
model=pfet_01v8
spiceprefix=X}
N 460 310 460 280 {lab=VPWR}
C {lab_pin.sym} 460 280 3 0 {name=l61 sig_type=std_logic lab=VPWR}
N 460 370 460 400 {lab=X}
C {lab_pin.sym} 460 400 1 0 {name=l62 sig_type=std_logic lab=X}
N 420 340 380 340 {lab=NB}
C {lab_pin.sym} 380 340 0 0 {name=l63 sig_type=std_logic lab=NB}
N 460 340 500 340 {lab=VPB}
C {lab_pin.sym} 500 340 2 0 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 640 580 0 0 {name=Mon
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
N 660 550 660 520 {lab=X}
C {lab_pin.sym} 660 520 3 0 {name=l65 sig_type=std_logic lab=X}
N 660 610 660 640 {lab=VGND}
C {lab_pin.sym} 660 640 1 0 {name=l66 sig_type=std_logic lab=VGND}
N 620 580 580 580 {lab=NB}
C {lab_pin.sym} 580 580 0 0 {name=l67 sig_type=std_logic lab=NB}
N 660 580 700 580 {lab=VNB}
C {lab_pin.sym} 700 580 2 0 {name=l68 sig_type=std_logic lab=VNB}
C {ipin.sym} -680 -460 0 0 {name=p1 lab=A}
C {ipin.sym} -560 -460 0 0 {name=p2 lab=B}
C {ipin.sym} -440 -460 0 0 {name=p3 lab=C}
C {iopin.sym} -320 -460 0 0 {name=p4 lab=VGND}
C {iopin.sym} -200 -460 0 0 {name=p5 lab=VNB}
C {iopin.sym} -80 -460 0 0 {name=p6 lab=VPB}
C {iopin.sym} 40 -460 0 0 {name=p7 lab=VPWR}
C {opin.sym} 160 -460 0 0 {name=p8 lab=X}
