* erdo_tc test stand-in
.param tc_res_kit = 1
