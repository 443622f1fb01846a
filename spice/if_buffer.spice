* ==============================================================================
* if_buffer.spice   differential NMOS source followers with off switch
* ==============================================================================
.subckt if_buffer in1 in2 out1 out2 nb en vdd vss

* ------------------------------------------------------------------------------
* source followers
* ------------------------------------------------------------------------------
* Wide and at l=0.5u for gain near 0.87 and a low VGS. At ss_cold the current
* source then keeps about 0.16 V of VDS above its saturation voltage.
XMF1  vdd  in1  out1  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=8
XMF2  vdd  in2  out2  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=8

* ------------------------------------------------------------------------------
* current-source loads
* ------------------------------------------------------------------------------
* five reference units each for 50 uA from the 10 uA reference
XMC1  leg1  ngate  vss  vss  sg13_lv_nmos  w=2u  l=1u  ng=1  m=5
XMC2  leg2  ngate  vss  vss  sg13_lv_nmos  w=2u  l=1u  ng=1  m=5

* ------------------------------------------------------------------------------
* off switch
* ------------------------------------------------------------------------------
* A current source with its gate at vss still leaks about 120 nA at ff_hot,
* so each leg also gets a series switch. The stack of two off devices brings
* the buffer below 20 nA. The leg switch sits above the current source, where
* its drop (30 mV at ss_cold) costs headroom but not mirror accuracy.
XMS3  out1   en     leg1   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2
XMS4  out2   en     leg2   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2

* gate switches, nb itself is never shorted
XMS1  nb     en     ngate  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMS2  ngate  en_b   vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* en inverter
XMI1  en_b   en     vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMI2  en_b   en     vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
XW1   out1   vss  cparasitic  c=10f
XW2   out2   vss  cparasitic  c=10f
XW3   ngate  vss  cparasitic  c=5f

.ends if_buffer
