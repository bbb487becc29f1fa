* res_xhigh_po's temperature coefficient, as a factor on body length at the deck's res_temp
* ngspice drops the kit's coefficient, because the body is a behavioural resistor, so every cell
* with res_xhigh_po takes this factor as its tc_res and scales its body lengths by it. tc1 and tc2
* are the kit's body instance's (-1.47e-3 and 2.7e-6 per K from 25 C), and tc1 moves by -5e-7 for
* each ohm/sq that the corner's sheet resistance lies above its nominal 2000, as the kit's model
* card gives it. The deck must define res_temp, the simulated temperature in C.
.param tc_res_kit = {1 + (-1.47e-3 - 5e-7*(sw_sky130_fd_pr__res_xhigh_po_rs - 2000))*(res_temp - 25) + 2.7e-6*(res_temp - 25)**2}
