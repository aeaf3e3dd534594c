erdoc preamp block: gain and output common mode, through the input chopper and loaded by the gm

.include chain.sp

.control
dc vinp -0.5m 0.5m 0.5m
let output = v(prep) - v(pren)
let a1 = (output[2] - output[0])/1m
let out_cm_v = (v(prep)[1] + v(pren)[1])/2
let tail_headroom_v = v(vdd)[1] - v(xpreamp.tail)[1]
print a1 out_cm_v tail_headroom_v
.endc
.end
