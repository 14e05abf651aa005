.subckt penflash_preamp INP INN REFP REFN OUTP OUTN NBIAS VDDA VSSA

* LOADS
* 8.5 kohm, 40 uA a side at balance
xrlp VDDA OUTP VSSA sky130_fd_pr__res_high_po w=1 l=25
xrln VDDA OUTN VSSA sky130_fd_pr__res_high_po w=1 l=25

* PAIR A
* gm/ID 16, 4.5 uA/um at L 0.25 (nfet tt), 20 uA a side. At 2.9 um the least level gain was
* 1.77 with ss devices and low resistors, and at 3.6 um 1.74 for one mismatch seed at ss_cold.
xma1 OUTN INP TAILA VSSA sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 nf=2 ad=1.1 as=1.1 pd=5.4 ps=5.4
xma2 OUTP REFP TAILA VSSA sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 nf=2 ad=1.1 as=1.1 pd=5.4 ps=5.4

* PAIR B
xmb1 OUTN REFN TAILB VSSA sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 nf=2 ad=1.1 as=1.1 pd=5.4 ps=5.4
xmb2 OUTP INN TAILB VSSA sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 nf=2 ad=1.1 as=1.1 pd=5.4 ps=5.4

* TAILS
* four unit tails each as one nf=4 device, 4 x 10 uA
xmta TAILA NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2 as=2 pd=10 ps=10
xmtb TAILB NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2 as=2 pd=10 ps=10
.ends penflash_preamp
