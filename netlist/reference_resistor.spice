* HAWCEN DAC reference resistor R_ref, eight of R_in's parts in series

.subckt reference_resistor X Y VSS
xrref1 X rs1 VSS sky130_fd_pr__res_high_po w=1.41 l=14.1  ; R_in's part, 3.5 kOhm, 28.2 kOhm for the string
xrref2 rs1 rs2 VSS sky130_fd_pr__res_high_po w=1.41 l=14.1
xrref3 rs2 rs3 VSS sky130_fd_pr__res_high_po w=1.41 l=14.1
xrref4 rs3 rs4 VSS sky130_fd_pr__res_high_po w=1.41 l=14.1
xrref5 rs4 rs5 VSS sky130_fd_pr__res_high_po w=1.41 l=14.1
xrref6 rs5 rs6 VSS sky130_fd_pr__res_high_po w=1.41 l=14.1
xrref7 rs6 rs7 VSS sky130_fd_pr__res_high_po w=1.41 l=14.1
xrref8 rs7 Y VSS sky130_fd_pr__res_high_po w=1.41 l=14.1
.ends reference_resistor
