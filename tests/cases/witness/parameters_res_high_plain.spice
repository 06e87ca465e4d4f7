* parameters_res_high.spice with the high sheet written as a plain number
.param sw_sky130_fd_pr__res_high_po_rs = 370.0
.param sw_poly_head_res = {1.0+corner_factor*0.125}
