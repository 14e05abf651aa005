.subckt penflash_bias PD NBIAS PBIAS VDDA VSSA

* BETA MULTIPLIER CORE
* Each branch is eight unit devices (80 uA), so NBIAS and PBIAS mirror the tail units
* exactly and the 3 pF of tail gates recharges within about 50 ns.
* The diode units are separate instances, matching how the tails are drawn.
XMN1A NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail, gm/ID 12.5, 4.8 uA/um at L 0.5 (nfet tt)
XMN1B NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1C NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1D NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1E NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1F NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1G NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1H NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 PBIAS NBIAS DEGEN VSSA sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14 $ K = 8, gm/ID 20, 0.66 uA/um at L 0.5 (nfet tt)
XMP3A NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror, gm/ID 9.4, 2.5 uA/um at L 0.5 (pfet tt)
XMP3B NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3C NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3D NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3E NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3F NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3G NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3H NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4A PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4B PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4C PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4D PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4E PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4F PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4G PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4H PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS DEGEN VSSA VSSA sky130_fd_pr__res_high_po w=1 l=2.7 $ about 1.25 kohm, 10 uA a unit at tt

* START-UP
* PD both gates off the pull-up and clamps the sense node low, so the branch
* injects nothing while the lines are held at their rails.
* The kick lifts NBIAS from VDDA and pulls PBIAS down. Shorting PBIAS to NBIAS instead
* leaves a stable state near 0.6 V at ss, -40 C.
* The sense device is four units wide against a 2 to 4 uA pull-up, so KICK falls once a unit
* carries under a tenth of its current. The trip is 0.54 to 0.68 V, at least 0.12 V under
* the operating NBIAS at every corner and supply. A lower trip leaves PBIAS high at hand-over
* and the core then takes over 60 ns to settle.
XMS1 KICK PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2.1 to 3.8 uA pull-up
XMS2 KICK NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ four unit tails
XMS3 VDDA KICK NBIAS VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.5, since a stronger kick overshoots and settles in 150 ns
XMS4 PBIAS KICK VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit, enough to open the PMOS mirrors
XMS5 KICK PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum clamp

* POWER-DOWN CLAMPS
XMI1 PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMI2 PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMCN NBIAS PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears the 3 pF of tail gates in 5 ns at ss, -40 C
XMCP PBIAS PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears the 2 pF of mirror gates in 10 ns at ss, -40 C

* WIRING
C1 NBIAS VSSA 20f $ core routing
C2 PBIAS VSSA 20f $ core routing

.ends penflash_bias
