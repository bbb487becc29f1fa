* erdo_bgr test stand-in
.subckt erdo_bgr A B
.ends erdo_bgr
