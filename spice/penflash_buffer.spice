.subckt penflash_buffer VINP VINN BUFP BUFN VCM NBIAS PBIAS PD VDDA VSSA

* INPUT PAIR
XM1 BUFN VINP SRCP VSSA sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=40 ad=29 as=29.58 pd=234.5 ps=240.3 $ gm/ID 16 at 4.1 uA/um, L 0.3 for output resistance
XM2 BUFP VINN SRCN VSSA sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=40 ad=29 as=29.58 pd=234.5 ps=240.3 $ gm/ID 16 at 4.1 uA/um, L 0.3 for output resistance

* GAIN RESISTORS
* The degeneration is the load less 2/gm of the pair, which the replica core holds
* to a fixed fraction of a res_high_po resistor.
* Each resistor is twice the width and length of its first cut, so it keeps its value and has
* half the mismatch. At the first cut the gain spread over 20 seeds was 2% sigma.
XRDEG SRCP SRCN VSSA sky130_fd_pr__res_high_po w=4 l=9.85 $ about 0.97 kohm, centres the gain over the corners
XRLP VDDA BUFP VSSA sky130_fd_pr__res_high_po w=4 l=12.5 $ about 1.2 kohm
XRLN VDDA BUFN VSSA sky130_fd_pr__res_high_po w=4 l=12.5 $ about 1.2 kohm

* TAILS
XMTP SRCP TAILG VSSA VSSA sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=40 ad=29 as=29.58 pd=234.5 ps=240.3 $ 20 tail diodes, 820 uA at tt
XMTN SRCN TAILG VSSA VSSA sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=40 ad=29 as=29.58 pd=234.5 ps=240.3 $ 20 tail diodes, 820 uA at tt
XMTD TAILG TAILG VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=6.96 pd=45.8 ps=52.9 $ 207 uA, one fifth of a tail for matching

* REPLICA CORE
* Beta multiplier whose NMOS are fingers of the input pair at its current density, with
* both sources lifted to the pair's source level so the body effect matches too.
* Sixteen fingers on the diode side and 64 on the K side hold the pair current's mismatch
* to 3.6% sigma at ss, -40 C, 1.89 V. With one finger it was 8%, and the load sources of one
* seed came within 2% of cut-off.
XMRA NA NA SA VSSA sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=12.18 pd=94.6 ps=98.6 $ sixteen pair fingers
XMRB DB NA SB VSSA sky130_fd_pr__nfet_01v8 w=320 l=0.3 nf=64 ad=46.4 as=46.98 pd=378.6 ps=382.6 $ K = 4
XMRBC PC NA DB VSSA sky130_fd_pr__nfet_01v8_lvt w=320 l=0.5 nf=32 ad=46.4 as=48.72 pd=366.4 ps=384.8 $ lvt cascode, holds XMRB drain 0.12 V over its source
XRS SB SA VSSA sky130_fd_pr__res_high_po w=32 l=14.6 $ about 160 ohm, sets 23 uA a finger at tt
XRLIFT SA VSSA VSSA sky130_fd_pr__res_high_po w=16 l=21 $ about 450 ohm, 0.36 V at 800 uA
* The PMOS are lvt so that PC sits near 1 V. With regular devices PC fell to 0.4 V at
* ss, -40 C, 1.71 V, XMRB left saturation, and the pair current moved 17% over the supply range.
XMPA NA PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=16 ad=46.4 as=48.72 pd=366.4 ps=384.8 $ L 2 for supply rejection
XMPB PC PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=16 ad=46.4 as=48.72 pd=366.4 ps=384.8 $ L 2 for supply rejection
XMPO TAILG PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=10 ad=29 as=31.9 pd=222.9 ps=245.8 $ 0.62 of the core current, so the load sources keep a share at ss, -40 C, 1.89 V
* Sixteen PBIAS units keep the core out of its zero state. They move the replica density by
* about 14%, which the degeneration absorbs.
XMINJ NA PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.78 pd=18.32 ps=21.16 $ 58 uA at tt

* LOAD SOURCES
XMLP BUFP CTRLG VDDA VDDA sky130_fd_pr__pfet_01v8 w=360 l=1 nf=36 ad=52.2 as=53.65 pd=413.8 ps=424.5 $ vdsat 0.22 V at ff, 85 C, 1.71 V, under the 0.32 V left at the top of the swing
XMLN BUFN CTRLG VDDA VDDA sky130_fd_pr__pfet_01v8 w=360 l=1 nf=36 ad=52.2 as=53.65 pd=413.8 ps=424.5 $ vdsat 0.22 V at ff, 85 C, 1.71 V, under the 0.32 V left at the top of the swing

* COMMON-MODE SENSE
XRSP BUFP SENSE VSSA sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm
XRSN BUFN SENSE VSSA sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm
* The sense resistors and the amplifier's input gate made a pole near 35 MHz, which took the
* loop's phase margin to 43 degrees. A capacitor across each resistor cancels it.
XCSP BUFP SENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, 100 kohm x 100 fF against 50 kohm x 90 fF of gate
XCSN BUFN SENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF

* COMMON-MODE AMPLIFIER
* Symmetric OTA, so CTRL can swing down to the 0.48 V that the load sources need at
* ss, -40 C, 1.71 V. A mirror-loaded pair stops near VCM less one threshold.
* The 4 pF of load source gates on CTRL is the dominant pole.
* SENSE drives the side mirrored up to CTRL, so a high output common mode raises CTRL.
XME1 EAD1 SENSE EAS VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ gm/ID 12 at 2.5 uA/um, eight times the area of W 2 L 1 for the CM error
XME2 EAD2 VCM EAS VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ gm/ID 12 at 2.5 uA/um, eight times the area of W 2 L 1 for the CM error
XME3 EAD1 EAD1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at 1.71 V
XME4 CTRL EAD1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 mirror
XME5 EAD2 EAD2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at 1.71 V
XME6 EAN EAD2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 mirror
XME7 EAN EAN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 2 for the CM error and output resistance
XME8 CTRL EAN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror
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
* 64 PBIAS units push NA while HOLD is high, so the core starts within about 30 ns of
* the main bias instead of 60 ns on its injection alone.
XMKS KICK PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=9.86 pd=73.28 ps=76.16 $ 64 units
XMKW NA HOLDB KICK VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.78 pd=18.32 ps=21.16 $ switch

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
