stop message after an operating point that needs stepping
* ==============================================================================
* stale_pause.sp   ngspice stop message left by a failed Newton attempt
* ==============================================================================
* itl1 = 3 makes the operating point's first Newton attempt fail, so source
* stepping finishes it. The first stop point then prints "Too many iterations
* without convergence", the second "pause requested". Run with the sign-off
* start-up file (SPICE_USERINIT_DIR) so the kit's MOS models load.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
Vd d 0 1.2
XM1 d g s 0 sg13_lv_nmos w=10u l=0.13u ng=1
XM2 g g d d sg13_lv_pmos w=1u l=0.13u ng=1
Rs s 0 100
Ig 0 g 10u
V1 a 0 sin(0 0.1 1e9)
Ra a s 10k
.options itl1=3 gminsteps=10
.control
op
stop when time > 2n
tran 5p 5n 0 5p
resume
.endc
.end
