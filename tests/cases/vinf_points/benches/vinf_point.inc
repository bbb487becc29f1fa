* V-infinity point body test stand-in
.control
tran 1u 20.02m
print v_prev v_last cs ch > frames.txt
.endc
.end
