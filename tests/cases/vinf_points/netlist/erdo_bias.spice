* erdo_bias test stand-in
.subckt erdo_bias A B
.ends erdo_bias
