* erdo_sh test stand-in
.subckt erdo_sh A B
.ends erdo_sh
