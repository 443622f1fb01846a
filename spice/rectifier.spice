* ==============================================================================
* rectifier.spice   LO amplitude detector with offset replica
* ==============================================================================

.subckt rectifier t1 t2 vb nb en vrect vref vdd vss

* ------------------------------------------------------------------------------
* Detector pair
* ------------------------------------------------------------------------------
* Wide and short for moderate inversion at 5 uA each, which gives about 40 mV
* of rise at 0.1 V peak per side. The gates are AC-coupled and sit at vb, so
* no gate with its bulk at vss carries vdd plus the swing.
Xdet1    vdd    dg1    vrect  vss  sg13_lv_nmos w=16u l=0.2u ng=4  $ 3.2 um2, about 20 fF
Xdet2    vdd    dg2    vrect  vss  sg13_lv_nmos w=16u l=0.2u ng=4  $ 3.2 um2, about 20 fF
Xcd1     dg1    t1     cap_cmim w=18u l=18u                        $ 0.5 pF, 4 % loss against the gate
Xcd2     dg2    t2     cap_cmim w=18u l=18u
Xrd1     dg1    vb     vss    rppd     w=0.5u l=190u b=0           $ about 100 kohm, 50 ns with Xcd
Xrd2     dg2    vb     vss    rppd     w=0.5u l=190u b=0

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------
* The replica carries the same 10 uA on 60 um of the detector's fingers
* against 32 um, so vref sits about 19 mV above vrect with the tank at rest.
* Its devices are separate instances to keep their mismatch independent.
Xrep1    vdd    vb     vref   vss  sg13_lv_nmos w=16u l=0.2u ng=4
Xrep2    vdd    vb     vref   vss  sg13_lv_nmos w=16u l=0.2u ng=4
Xrep3    vdd    vb     vref   vss  sg13_lv_nmos w=16u l=0.2u ng=4
Xrep4    vdd    vb     vref   vss  sg13_lv_nmos w=12u l=0.2u ng=3  $ 3 fingers, sets the threshold

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------
Xswdet   vrect  en     sdet   vss  sg13_lv_nmos w=2u  l=0.13u ng=1 $ series switch, short l for low off leakage
Xtaildet sdet   nb     vss    vss  sg13_lv_nmos w=2u  l=1u    ng=1 $ unit device, 10 uA
Xswrep   vref   en     srep   vss  sg13_lv_nmos w=2u  l=0.13u ng=1 $ series switch, short l for low off leakage
Xtailrep srep   nb     vss    vss  sg13_lv_nmos w=2u  l=1u    ng=1 $ unit device, 10 uA

* ------------------------------------------------------------------------------
* Filters
* ------------------------------------------------------------------------------
* The larger cap on vref makes it fall more slowly than vrect after enable,
* so vref stays above vrect while both leave vdd.
Xcrect   vrect  vss    cap_cmim w=26u l=26u                        $ 1 pF, LO ripple
Xcref    vref   vss    cap_cmim w=28.5u l=28.5u                    $ 1.2 pF

* ------------------------------------------------------------------------------
* Disabled state
* ------------------------------------------------------------------------------
* Both outputs are held at vdd, where the pair carries no current.
Xpurect  vrect  en     vdd    vdd  sg13_lv_pmos w=0.5u l=0.2u ng=1 $ carries no current, l=0.2u for low leakage
Xpuref   vref   en     vdd    vdd  sg13_lv_pmos w=0.5u l=0.2u ng=1

.ends rectifier
