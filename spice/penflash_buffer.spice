.subckt penflash_buffer VINP VINN BUFP BUFN VCM NBIAS PBIAS PD VDDA VSSA
* PBIAS is not used here. The common-mode loop acts on part of the tail current.

* INPUT PAIR
XM1 BUFN VINP SRCP VSSA sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=122.9 ps=135.2 $ gm/ID 16, 5.0 uA/um at L 0.15 (nfet tt)
XM2 BUFP VINN SRCN VSSA sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=122.9 ps=135.2 $ gm/ID 16, 5.0 uA/um at L 0.15 (nfet tt)

* GAIN RESISTORS
* The degeneration is trimmed below the load value to absorb 2/gm of the pair,
* which sets the gain to 2.0 over full scale at tt.
XRDEG SRCP SRCN VSSA sky130_fd_pr__res_high_po w=2 l=3.3 $ about 0.73 kohm
XRLP VDDA BUFP VSSA sky130_fd_pr__res_high_po w=2 l=6.25 $ about 1.2 kohm, 0.6 V drop at 500 uA
XRLN VDDA BUFN VSSA sky130_fd_pr__res_high_po w=2 l=6.25 $ about 1.2 kohm, 0.6 V drop at 500 uA

* FIXED TAILS
XMTP SRCP NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28 $ 30 unit tails, gm/ID 12.5, 4.8 uA/um at L 0.5 (nfet tt)
XMTN SRCN NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28 $ 30 unit tails, gm/ID 12.5, 4.8 uA/um at L 0.5 (nfet tt)

* CONTROLLED TAILS
* Unit density, so CTRL sits near NBIAS at tt and the loop can move the load
* current either way over supply and temperature.
XMCP SRCP CTRLG VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 20 units, gm/ID 12.5, 4.8 uA/um at L 0.5 (nfet tt)
XMCN SRCN CTRLG VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 20 units, gm/ID 12.5, 4.8 uA/um at L 0.5 (nfet tt)

* COMMON-MODE SENSE
XRSP BUFP SENSE VSSA sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm
XRSN BUFN SENSE VSSA sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm

* COMMON-MODE AMPLIFIER
* SENSE drives the diode side, so a high output common mode raises CTRL.
XME1 EAD SENSE EAS VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 9.5, 4.9 uA/um at L 1 (nfet tt)
XME2 CTRL VCM EAS VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 9.5, 4.9 uA/um at L 1 (nfet tt)
XME3 EAD EAD EAT VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ gm/ID 13.5, 0.83 uA/um at L 0.5 (pfet tt)
XME4 CTRL EAD EAT VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ gm/ID 13.5, 0.83 uA/um at L 0.5 (pfet tt)
XMET1 EAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail
XMET2 EAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail
XCC CTRL VSSA sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ about 0.9 pF, dominant pole

* POWER-DOWN
* With the amplifier's tail off, the mirror would float CTRL up and turn the loop tails fully on,
* so PD holds CTRL at VSSA. Held low, CTRL would then draw about 50 uA at ff_hot from the mirror
* through the amplifier pair, so PD also opens the mirror's supply. The header is an hvt device
* to keep its own leakage in power-down to nanoamperes.
XMPD CTRL PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, off in operation
XMHEAD EAT PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ about 8 mV drop at the mirror's 25 uA

* The strap is a plain metal jumper. The loop-gain testbench opens it and
* drives the loop through its own probe instead.
RSTRAP CTRL CTRLG sky130_fd_pr__res_generic_m1 w=0.14 l=1

* WIRING
C1 SRCP VSSA 10f $ source rail
C2 SRCN VSSA 10f $ source rail
C3 SENSE VSSA 2f $ sense node
C4 CTRLG VSSA 5f $ tail gate line

.ends penflash_buffer
