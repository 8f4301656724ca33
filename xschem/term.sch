v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1200 -560 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -1200 -520 0 0 {name=p3 lab=vterm}
C {devices/iopin.sym} -1200 -480 0 0 {name=p4 lab=vss}
T {50 ohm a side: five 250 ohm segments in parallel, w 2.85 um.
Heads are 115 ohm of each segment, and their +-12.5 % share offsets
the body swing (+19.6 % at ss 110 C, -17.2 % at ff -40 C).} -700 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -600 -200 0 0 {name=R1
L=0.93
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -600 -230 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -600 -170 0 0 {name=l2 lab=vterm}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l3 lab=vss}
T {segment: l 0.93 um sets 250 ohm with the head} -580 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -600 100 0 0 {name=R6
L=0.93
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -600 70 0 0 {name=l4 lab=inn}
C {devices/lab_pin.sym} -600 130 0 0 {name=l5 lab=vterm}
C {devices/lab_pin.sym} -620 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -440 -200 0 0 {name=R2
L=0.93
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -440 -230 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} -440 -170 0 0 {name=l8 lab=vterm}
C {devices/lab_pin.sym} -460 -200 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -440 100 0 0 {name=R7
L=0.93
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -440 70 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} -440 130 0 0 {name=l11 lab=vterm}
C {devices/lab_pin.sym} -460 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -280 -200 0 0 {name=R3
L=0.93
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l13 lab=inp}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l14 lab=vterm}
C {devices/lab_pin.sym} -300 -200 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -280 100 0 0 {name=R8
L=0.93
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -280 70 0 0 {name=l16 lab=inn}
C {devices/lab_pin.sym} -280 130 0 0 {name=l17 lab=vterm}
C {devices/lab_pin.sym} -300 100 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -120 -200 0 0 {name=R4
L=0.93
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -120 -230 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} -120 -170 0 0 {name=l20 lab=vterm}
C {devices/lab_pin.sym} -140 -200 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -120 100 0 0 {name=R9
L=0.93
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -120 70 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} -120 130 0 0 {name=l23 lab=vterm}
C {devices/lab_pin.sym} -140 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 40 -200 0 0 {name=R5
L=0.93
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 -230 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} 40 -170 0 0 {name=l26 lab=vterm}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 40 100 0 0 {name=R10
L=0.93
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 70 0 0 {name=l28 lab=inn}
C {devices/lab_pin.sym} 40 130 0 0 {name=l29 lab=vterm}
C {devices/lab_pin.sym} 20 100 0 0 {name=l30 lab=vss}
T {wire estimates: pad to CTLE 50 um, vterm 50 um} 300 -380 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -300 0 0 {name=CW1 m=1 value=10f}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 400 -300 0 0 {name=CW2 m=1 value=10f}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l33 lab=inn}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 500 -300 0 0 {name=CW3 m=1 value=10f}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l35 lab=vterm}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l36 lab=vss}
