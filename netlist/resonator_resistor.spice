* HAWCEN resonator resistor R_g, from the second integrator's outputs into the first virtual grounds

* rg_l comes from netlist/centering.spice. The default is the same value, because the
* layout of integrator1 draws centering.spice's length and LVS compares it with this one.
.subckt resonator_resistor Y2P Y2N VGP VGN VSS rg_l=880.95
xrgp Y2N VGP VSS sky130_fd_pr__res_high_po_0p35 l={rg_l}  ; 2517 squares, 879 kOhm at tt
xrgn Y2P VGN VSS sky130_fd_pr__res_high_po_0p35 l={rg_l}
.ends resonator_resistor
