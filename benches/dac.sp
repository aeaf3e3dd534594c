erdoc dac: threshold dac output at every code, dac block alone with the bias sink and its auxiliary load

.include ../spice/bias.sp
.include ../spice/dac.sp

* the dac has its own supply, so its current reads apart from the drivers and the load
vdd vdd 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vdd_load vdd_load 0 {vdd}

* reference current from a fixed voltage over a kit rppd resistor at the corner, 2 uA at tt, as the
* threshold benches draw it. iref_fixed takes over for the second pass at a fixed 2 uA.
vreference reference_top 0 dc 0.19923
xrreference reference_top reference_sense 0 rppd w=5u l=1920u b=0
vreference_sense reference_sense 0 dc 0
freference vdd ibias vreference_sense 1
iref_fixed vdd ibias dc 0
rref vdd ibias 100meg
xbias ibias vbp vcn vcm vdd 0 bias

* code pins: a two's complement counter from -128 to +127, a code a step, through 1 kohm into the
* comparator's standard-cell drivers, with 1 ns edges. After +127 it wraps to -128 and holds, which
* gives the full-scale step for the settling figure.
.param step=1u first=5u
vcode7 code_source7 0 pwl(0 0 {first-0.5u} 0 {first-0.5u+1n} {vdd} {first+128*step} {vdd} {first+128*step+1n} 0 {first+256*step} 0 {first+256*step+1n} {vdd})
vcode6 code_source6 0 pulse(0 {vdd} {first+64*step} 1n 1n {64*step-1n} {128*step})
vcode5 code_source5 0 pulse(0 {vdd} {first+32*step} 1n 1n {32*step-1n} {64*step})
vcode4 code_source4 0 pulse(0 {vdd} {first+16*step} 1n 1n {16*step-1n} {32*step})
vcode3 code_source3 0 pulse(0 {vdd} {first+8*step} 1n 1n {8*step-1n} {16*step})
vcode2 code_source2 0 pulse(0 {vdd} {first+4*step} 1n 1n {4*step-1n} {8*step})
vcode1 code_source1 0 pulse(0 {vdd} {first+2*step} 1n 1n {2*step-1n} {4*step})
vcode0 code_source0 0 pulse(0 {vdd} {first+1*step} 1n 1n {1*step-1n} {2*step})
rcode7 code_source7 code_pad7 1k
xcode7 d7 code_pad7 vdd 0 sg13g2_buf_1
rcode6 code_source6 code_pad6 1k
xcode6 d6 code_pad6 vdd 0 sg13g2_buf_1
rcode5 code_source5 code_pad5 1k
xcode5 d5 code_pad5 vdd 0 sg13g2_buf_1
rcode4 code_source4 code_pad4 1k
xcode4 d4 code_pad4 vdd 0 sg13g2_buf_1
rcode3 code_source3 code_pad3 1k
xcode3 d3 code_pad3 vdd 0 sg13g2_buf_1
rcode2 code_source2 code_pad2 1k
xcode2 d2 code_pad2 vdd 0 sg13g2_buf_1
rcode1 code_source1 code_pad1 1k
xcode1 d1 code_pad1 vdd 0 sg13g2_buf_1
rcode0 code_source0 code_pad0 1k
xcode0 d0 code_pad0 vdd 0 sg13g2_buf_1

xdac ibias d7 d6 d5 d4 d3 d2 d1 d0 dacp dacn vdd_dac 0 dac

* stand-in for the next stage: the auxiliary chopper held in phase a and the auxiliary pair, an
* eighth of the preamplifier pair and tail, with its drains on VSS
vchop chop 0 {vdd}
xchop_inv chop_b chop 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xchop_invp chop_b chop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsw_pn auxp chop dacp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsw_pp auxp chop_b dacp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsw_nn auxn chop dacn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsw_np auxn chop_b dacn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsw_xpn auxn chop_b dacp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsw_xpp auxn chop dacp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsw_xnn auxp chop_b dacn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsw_xnp auxp chop dacn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xaux_tail aux_tail vbp vdd_load vdd_load sg13_lv_pmos w=17u l=2u ng=2
xaux_p 0 auxp aux_tail aux_tail sg13_lv_pmos w=60u l=0.5u ng=3
xaux_n 0 auxn aux_tail aux_tail sg13_lv_pmos w=60u l=0.5u ng=3

* Each code is read 20 ns before the next edge, and the settle record compares the full-scale step
* 470 ns and 980 ns after its edge. The pass at a fixed 2 uA is one operating point at code 0,
* because every unit always flows in Rd and the common mode does not move with the code; a second
* transient with the ideal reference stalled at a code edge on one mismatch sample.
.control
set num_threads=1
set numdgt = 9
let step = 1u
let first = 5u
tran 50n 262u
let output = v(dacp) - v(dacn)
let index = 0
while index < 256
  let at = first + (index + 1) * step - 20n
  meas tran differential find output at=$&at
  meas tran positive find v(dacp) at=$&at
  meas tran negative find v(dacn) at=$&at
  meas tran idd find i(vdd_dac) at=$&at
  let code = index - 128
  let common = (positive + negative) / 2
  let idd = -idd
  echo "rec code $&code differential $&differential common $&common idd $&idd"
  let index = index + 1
end
let change = first + 256 * step
let at = change + 470n
meas tran early find output at=$&at
let at = change + 980n
meas tran late find output at=$&at
meas tran reference find i(vreference_sense) at=$&at
echo "rec settle code early $&early late $&late reference $&reference"

alter freference gain = 0
alter iref_fixed dc = 2u
op
let differential = v(dacp) - v(dacn)
let common = (v(dacp) + v(dacn)) / 2
let idd = -i(vdd_dac)
echo "rec fixed 0 differential $&differential common $&common idd $&idd"
.endc

.end
