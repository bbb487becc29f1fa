* Refresh body test stand-in
.control
tran 1u 10.7m
print cs ch start_v start_late_v t_samp t_samp_late > frames.txt
wrdata vref.txt v(vref)
.endc
