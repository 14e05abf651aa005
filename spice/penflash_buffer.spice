.subckt penflash_buffer VINP VINN BUFP BUFN VCM NBIAS PBIAS PD VDDA VSSA

* INPUT PAIR
XM1 BUFN VINP SRCP VSSA sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=40 ad=29 as=29.58 pd=234.5 ps=240.3 $ gm/ID 16 at 4.1 uA/um, L 0.3 for output resistance
XM2 BUFP VINN SRCN VSSA sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=40 ad=29 as=29.58 pd=234.5 ps=240.3 $ gm/ID 16 at 4.1 uA/um, L 0.3 for output resistance

* GAIN RESISTORS
* The degeneration is the load less 2/gm of the pair, which the replica core holds
* to a fixed fraction of a res_high_po resistor.
XRDEG SRCP SRCN VSSA sky130_fd_pr__res_high_po w=2 l=4.75 $ about 0.97 kohm, centres the gain over the corners
XRLP VDDA BUFP VSSA sky130_fd_pr__res_high_po w=2 l=6.25 $ about 1.2 kohm
XRLN VDDA BUFN VSSA sky130_fd_pr__res_high_po w=2 l=6.25 $ about 1.2 kohm

* TAILS
XMTP SRCP TAILG VSSA VSSA sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=40 ad=29 as=29.58 pd=234.5 ps=240.3 $ 20 tail diodes, 820 uA at tt
XMTN SRCN TAILG VSSA VSSA sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=40 ad=29 as=29.58 pd=234.5 ps=240.3 $ 20 tail diodes, 820 uA at tt
XMTD TAILG TAILG VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9 $ 46 uA, 4.6 uA/um

* REPLICA CORE
* Beta multiplier whose NMOS are fingers of the input pair at its current density, with
* both sources lifted to the pair's source level so the body effect matches too.
XMRA NA NA SA VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one pair finger
XMRB DB NA SB VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=3.48 pd=24.9 ps=28.9 $ K = 4
XMRBC PC NA DB VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8 $ lvt cascode, holds XMRB drain 0.12 V over its source
XRS SB SA VSSA sky130_fd_pr__res_high_po w=2 l=14.6 $ about 2.6 kohm, sets 23 uA a finger at tt
XRLIFT SA VSSA VSSA sky130_fd_pr__res_high_po w=1 l=21 $ about 7.2 kohm, 0.36 V at 50 uA
* The PMOS are lvt so that PC sits near 1 V. With regular devices PC fell to 0.4 V at
* ss, -40 C, 1.71 V, XMRB left saturation, and the pair current moved 17% over the supply range.
XMPA NA PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L 2 for supply rejection
XMPB PC PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L 2 for supply rejection
XMPO TAILG PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=2 ad=5.8 as=11.6 pd=42.9 ps=85.8 $ twice the core current
* A quarter unit from the main bias keeps the core out of its zero state. It moves the
* replica density by about 14%, which the degeneration absorbs.
XMINJ NA PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3.6 uA at tt

* LOAD SOURCES
XMLP BUFP CTRLG VDDA VDDA sky130_fd_pr__pfet_01v8 w=360 l=1 nf=36 ad=52.2 as=53.65 pd=413.8 ps=424.5 $ vdsat 0.22 V at ff, 85 C, 1.71 V, under the 0.32 V left at the top of the swing
XMLN BUFN CTRLG VDDA VDDA sky130_fd_pr__pfet_01v8 w=360 l=1 nf=36 ad=52.2 as=53.65 pd=413.8 ps=424.5 $ vdsat 0.22 V at ff, 85 C, 1.71 V, under the 0.32 V left at the top of the swing

* COMMON-MODE SENSE
XRSP BUFP SENSE VSSA sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm
XRSN BUFN SENSE VSSA sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm

* COMMON-MODE AMPLIFIER
* Symmetric OTA, so CTRL can swing down to the 0.48 V that the load sources need at
* ss, -40 C, 1.71 V. A mirror-loaded pair stops near VCM less one threshold.
* The 4 pF of load source gates on CTRL is the dominant pole.
* SENSE drives the side mirrored up to CTRL, so a high output common mode raises CTRL.
XME1 EAD1 SENSE EAS VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 7 at 9 uA/um, L 1 for matching
XME2 EAD2 VCM EAS VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 7 at 9 uA/um, L 1 for matching
XME3 EAD1 EAD1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at 1.71 V
XME4 CTRL EAD1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 mirror
XME5 EAD2 EAD2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at 1.71 V
XME6 EAN EAD2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 mirror
XME7 EAN EAN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 7, L 1 for output resistance
XME8 CTRL EAN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror
XMET1 EAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail
XMET2 EAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail
XMET3 EAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail
XMET4 EAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail

* The strap is a plain metal jumper. The loop-gain testbench opens it and
* drives the loop through its own probe instead.
RSTRAP CTRL CTRLG sky130_fd_pr__res_generic_m1 w=0.14 l=1

* WAKE HAND-OVER
* Until the tails carry current, CTRL is tied to HREF, a diode of load source fingers fed
* from NBIAS units, and the amplifier's output stage is shut. The loop then starts near its
* final state instead of from the rail. HREF is kept apart from the replica core, since a gate
* into the core's PMOS line let the amplifier hold the core in its zero state.
XMHU HOLD VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 to 2 uA pull-up
XMHS HOLD TAILG VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips at 0.56 to 0.68 V, 0.1 V under the operating TAILG
XMHIP HOLDB HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMHIN HOLDB HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMHD HREF HREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=24.65 pd=184.6 ps=196.2 $ 16 load source fingers
XMHW HREF HOLD HFEED VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ 34 mV drop at the 160 uA feed
XMHF HFEED NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 16 unit tails, one a finger
XMTGN CTRL HOLD HREF VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 430 ohm, 1.6 ns on the 4 pF of CTRL
XMTGP CTRL HOLDB HREF VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ twice the NMOS for a symmetric gate
XMHOP EAD1 HOLDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp
XMHON EAN HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp
* Four PBIAS units push NA while HOLD is high, so the core starts within about 30 ns of
* the main bias instead of 60 ns on its injection alone.
XMKS KICK PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units
XMKW NA HOLDB KICK VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch

* POWER-DOWN
XMIP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt for low leakage in power-down
XMIN PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMCA NA PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp
XMCT TAILG PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp
XMCP PC PDB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt for low leakage in operation

* WIRING
C1 SRCP VSSA 10f $ source rail
C2 SRCN VSSA 10f $ source rail
C3 SENSE VSSA 2f $ sense node
C4 CTRLG VSSA 5f $ load source gate line
C5 TAILG VSSA 10f $ tail gate line

.ends penflash_buffer
