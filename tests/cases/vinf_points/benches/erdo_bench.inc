* bench fixture test stand-in
.include ../netlist/erdo_core.spice
.param t_clock=20u
X_ERDO VDD 0 CLK PD VREF erdo_core
