* erdo_ota test stand-in
.subckt erdo_ota A B
.ends erdo_ota
