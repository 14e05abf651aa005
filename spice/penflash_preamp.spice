.subckt penflash_preamp INP INN REFP REFN OUTP OUTN NBIAS VDDA VSSA

* LOADS
* 8.5 kohm, 40 uA a side at balance
xrlp VDDA OUTP VSSA sky130_fd_pr__res_high_po w=1 l=25
xrln VDDA OUTN VSSA sky130_fd_pr__res_high_po w=1 l=25

* PAIR A
* gm/ID 14, 6.93 uA/um at L 0.25 (nfet tt), 20 uA a side
xma1 OUTN INP TAILA VSSA sky130_fd_pr__nfet_01v8 w=2.9 l=0.25 ad=0.84 as=0.84 pd=6.38 ps=6.38
xma2 OUTP REFP TAILA VSSA sky130_fd_pr__nfet_01v8 w=2.9 l=0.25 ad=0.84 as=0.84 pd=6.38 ps=6.38

* PAIR B
xmb1 OUTN REFN TAILB VSSA sky130_fd_pr__nfet_01v8 w=2.9 l=0.25 ad=0.84 as=0.84 pd=6.38 ps=6.38
xmb2 OUTP INN TAILB VSSA sky130_fd_pr__nfet_01v8 w=2.9 l=0.25 ad=0.84 as=0.84 pd=6.38 ps=6.38

* TAILS
* four unit tails each as one nf=4 device, 4 x 10 uA
xmta TAILA NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.45 pd=10.9 ps=13.8
xmtb TAILB NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.45 pd=10.9 ps=13.8

* tail node routing
ctaila TAILA VSSA 2f
ctailb TAILB VSSA 2f
.ends penflash_preamp
