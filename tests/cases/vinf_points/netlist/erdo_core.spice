* erdo_core test stand-in
.include erdo_tc.spice
.subckt erdo_core VDD VSS CLK PD VREF
.model erdo_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/erdo_seq_cosim.vvp"]
.ends erdo_core
