erdoc preamp block: gain and output common mode, through the input chopper and loaded by the gm

.include chain.sp

.control
* vectors carried across analyses must exist before the first one
let a1 = 0
let out_cm_v = 0
let tail_headroom_v = 0
let aux_tail_headroom_v = 0
let aux_ratio = 0

dc vinp -0.5m 0.5m 0.5m
let output = v(prep) - v(pren)
let a1 = (output[2] - output[0])/1m
let out_cm_v = (v(prep)[1] + v(pren)[1])/2
let tail_headroom_v = v(vdd)[1] - v(xpreamp.tail)[1]
let aux_tail_headroom_v = v(vdd)[1] - v(xpreamp.tail_aux)[1]

* threshold path: the same sweep at the DAC side, whose gain is -1/8 of the input's
dc vdac_step -0.5m 0.5m 0.5m
let output = v(prep) - v(pren)
let aux_ratio = -a1/((output[2] - output[0])/1m)
print a1 out_cm_v tail_headroom_v aux_tail_headroom_v aux_ratio
.endc
.end
