* erdo_amp test stand-in
.subckt erdo_amp A B
.ends erdo_amp
