* HAWCEN DAC unit cell: 4.5 uA cascoded source and sink, steered between the virtual grounds

.subckt dac_cell SEL SELB VGP VGN VBP VBPC VBN VBNC VDDA VSS

* source
xmps sp1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=12 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; large area for matching, wide for a low saturation voltage
xmpc sp2 VBPC sp1 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 0.3 V left at ss_cold
* The steering node moves by the difference of the virtual grounds at every transition, and
* the charge it takes goes into a virtual ground as an error that the loop does not shape.
* The switches are therefore small, at half their earlier width.
xmpswp VGP SEL sp2 sp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; well on the steering node
xmpswn VGN SELB sp2 sp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source dummy
* The steering node couples supply ripple through the cascode's drain junction and the off
* switch's gate. A copy without current is always steered to the other side, so both
* virtual grounds see the same coupling at any code. The cascode's source lags VDDA by
* about 1/A of the ripple, and the capacitance there adds current to the cell that an off
* copy lacks, most at ss_hot, so the copy is a little wider. The sink needs no copy, as its
* steering node sees no supply through a junction.
xmpd spd VDDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58  ; off, 2 um wider than the cascode
xmpdp VGP SELB spd spd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn VGN SEL spd spd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink
* PMOS switches with their gates low when on, because an NMOS switch at 0.9 V with its gate
* at VDDA saturates at ss_cold and its source then follows the supply.
xmns sn1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 0.35 % matching
xmnc sn2 VBNC sn1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; weak inversion, 0.1 V saturation
xmnswp sn2 SELB VGP sn2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnswn sn2 SEL VGN sn2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends dac_cell
