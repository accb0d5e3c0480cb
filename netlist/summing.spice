* HAWCEN summing node: feed-forward resistors and the ELD DAC into the quantizer input

* ELD driver, sized for equal edges into 290k
.subckt summing_inv A Y VDDA VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x the NMOS for equal rise and fall
.ends summing_inv

.subckt summing Y1P Y1N Y2P Y2N SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 VQP VQN VDDA VSS rff1_l=27.89 rff2_l=13.12 reld_l=290.5

* feed-forward paths, 6.7k and 3.3k at the default lengths
xrf1p Y1P VQP VSS sky130_fd_pr__res_high_po_1p41 l={rff1_l}
xrf1n Y1N VQN VSS sky130_fd_pr__res_high_po_1p41 l={rff1_l}
xrf2p Y2P VQP VSS sky130_fd_pr__res_high_po_1p41 l={rff2_l}
xrf2n Y2N VQN VSS sky130_fd_pr__res_high_po_1p41 l={rff2_l}

* ELD DAC, P side: a high SEL pulls VQP down
xip0 SEL0 DP0 VDDA VSS summing_inv
xip1 SEL1 DP1 VDDA VSS summing_inv
xip2 SEL2 DP2 VDDA VSS summing_inv
xip3 SEL3 DP3 VDDA VSS summing_inv
xip4 SEL4 DP4 VDDA VSS summing_inv
xip5 SEL5 DP5 VDDA VSS summing_inv
xip6 SEL6 DP6 VDDA VSS summing_inv
xrep0 DP0 VQP VSS sky130_fd_pr__res_high_po_0p35 l={reld_l} $ 290k at the default length
xrep1 DP1 VQP VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}
xrep2 DP2 VQP VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}
xrep3 DP3 VQP VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}
xrep4 DP4 VQP VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}
xrep5 DP5 VQP VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}
xrep6 DP6 VQP VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}

* ELD DAC, N side: a high code pulls VQN up
xin0 SELB0 DN0 VDDA VSS summing_inv
xin1 SELB1 DN1 VDDA VSS summing_inv
xin2 SELB2 DN2 VDDA VSS summing_inv
xin3 SELB3 DN3 VDDA VSS summing_inv
xin4 SELB4 DN4 VDDA VSS summing_inv
xin5 SELB5 DN5 VDDA VSS summing_inv
xin6 SELB6 DN6 VDDA VSS summing_inv
xren0 DN0 VQN VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}
xren1 DN1 VQN VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}
xren2 DN2 VQN VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}
xren3 DN3 VQN VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}
xren4 DN4 VQN VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}
xren5 DN5 VQN VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}
xren6 DN6 VQN VSS sky130_fd_pr__res_high_po_0p35 l={reld_l}

cwire_vqp VQP VSS 20f $ estimated wire load
cwire_vqn VQN VSS 20f $ estimated wire load
.ends summing
