* res_xhigh_po model stand-in, in the layout of the kit's file
* statistics {
*         process {
* 		vary sky130_fd_pr__res_xhigh_po__var_mult dist=gauss std=0.025
*         }
* }
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub
+ w=1 l=1
.param  mult = 1.0
+ rsheet = 2000.0
+ leff = {l-0.0592}
+ weff = {w-0.056}
+ rhead = {188.2/(weff+1.41)*(1+sky130_fd_pr__res_xhigh_po__var_mult)}
+ rbody = {rsheet*leff/weff*(1+sky130_fd_pr__res_xhigh_po__var_mult)}
rend1 r0 t1 reshead r = {rhead}
+ tc1 = -4.3e-4
+ tc2 = -1.3e-5
*+ tnom = 25.0
rend2 t2 r1 reshead r = {rhead}
+ tc1 = -4.3e-4
+ tc2 = -1.3e-5
rbody t1 t2 r = {rbody*(1+0.1*abs(v(t1,t2)))}
+ tc1 = -1.47e-3
+ tc2 = 2.7e-6
*+ tnom = 25.0
.model resbody r tc1 = {-1.47e-3-5e-7*sky130_fd_pr__res_xhigh_po__var_mult*rsheet} tc2 = 2.7e-6 tnom = 25.0
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25.0
.ends sky130_fd_pr__res_xhigh_po
