erdoc switch blocks: on-resistance of the input chopper and the demodulator in each phase

.include ../../spice/chopper_in.sp
.include ../../spice/chopper_aux.sp
.include ../../spice/preamp.sp
.include ../../spice/demod.sp

vdd vdd 0 {vdd}
iref vdd ibias 2u
rref vdd ibias 100meg
xbias ibias vbp vcn vcm vdd 0 bias

* controls through 1 kohm like the buffers
vcha_source cha_source 0 {vdd}
rcha cha_source cha 1k
vchb_source chb_source 0 0
rchb chb_source chb 1k
vdem_source dem_source 0 0
rdem dem_source dem 1k

* chopper: inputs held at 0.3 V, 1 uA drawn from each output, preamplifier gates as the load
vinp inp 0 0.3
vinn inn 0 0.3
itest_p chopp 0 1u
itest_n chopn 0 1u
xchopper inp inn chopp chopn cha chb vdd 0 chopper_in

* threshold chopper: the same test, from the DAC's 0.3 V common mode
vdacp dacp 0 0.3
vdacn dacn 0 0.3
itest_auxp auxp 0 1u
itest_auxn auxn 0 1u
xchopper_aux dacp dacn auxp auxn cha chb vdd 0 chopper_aux
xpreamp chopp chopn auxp auxn prep pren vbp vdd 0 preamp

* demodulator: transconductor side held at a plate voltage, 100 nA drawn from each capacitor side
vgmp gmp 0 0.4
vgmn gmn 0 0.4
itest_capp capp 0 100n
itest_capn capn 0 100n
xdemod gmp gmn capp capn dem vdd 0 demod
xintegrator capp capn rst vdd 0 integrator
vrst rst 0 0

.control
* vectors carried across analyses must exist before the first one
let chopper_ron_kohm = 0
let chopper_aux_ron_kohm = 0
let demod_ron_kohm = 0
let supply = 0
let ron = 0
let plate = 0
let phase = 0
let k = 0
let plates = vector(3)
let plates[0] = 0.25
let plates[1] = 0.4
let plates[2] = 0.55

* both chopper phases
op
let supply = v(vdd)
let ron = (0.3 - v(chopp))/1e-6/1e3
echo "rec chopper phase a side p ron_kohm $&ron"
let chopper_ron_kohm = ron
let ron = (0.3 - v(chopn))/1e-6/1e3
echo "rec chopper phase a side n ron_kohm $&ron"
if ron gt chopper_ron_kohm
  let chopper_ron_kohm = ron
end
let ron = (0.3 - v(auxp))/1e-6/1e3
echo "rec chopper_aux phase a side p ron_kohm $&ron"
let chopper_aux_ron_kohm = ron
let ron = (0.3 - v(auxn))/1e-6/1e3
echo "rec chopper_aux phase a side n ron_kohm $&ron"
if ron gt chopper_aux_ron_kohm
  let chopper_aux_ron_kohm = ron
end
alter vcha_source dc = 0
alter vchb_source dc = $&supply
op
let ron = (0.3 - v(chopp))/1e-6/1e3
echo "rec chopper phase b side p ron_kohm $&ron"
if ron gt chopper_ron_kohm
  let chopper_ron_kohm = ron
end
let ron = (0.3 - v(chopn))/1e-6/1e3
echo "rec chopper phase b side n ron_kohm $&ron"
if ron gt chopper_ron_kohm
  let chopper_ron_kohm = ron
end
let ron = (0.3 - v(auxp))/1e-6/1e3
echo "rec chopper_aux phase b side p ron_kohm $&ron"
if ron gt chopper_aux_ron_kohm
  let chopper_aux_ron_kohm = ron
end
let ron = (0.3 - v(auxn))/1e-6/1e3
echo "rec chopper_aux phase b side n ron_kohm $&ron"
if ron gt chopper_aux_ron_kohm
  let chopper_aux_ron_kohm = ron
end

* demodulator at the ends and middle of the plate range, both states
while phase lt 2
  if phase eq 1
    alter vdem_source dc = $&supply
  end
  let k = 0
  while k lt 3
    let plate = plates[k]
    alter vgmp dc = $&plate
    alter vgmn dc = $&plate
    op
    let ron = (plate - v(capp))/100e-9/1e3
    echo "rec demod phase $&phase plate $&plate side p ron_kohm $&ron"
    if ron gt demod_ron_kohm
      let demod_ron_kohm = ron
    end
    let ron = (plate - v(capn))/100e-9/1e3
    echo "rec demod phase $&phase plate $&plate side n ron_kohm $&ron"
    if ron gt demod_ron_kohm
      let demod_ron_kohm = ron
    end
    let k = k + 1
  end
  let phase = phase + 1
end
print chopper_ron_kohm chopper_aux_ron_kohm demod_ron_kohm
.endc
.end
