lc tank of known frequency under the tuning bench's integration settings
* 1 nH and 4.398 pF ring at 2.400 GHz from an initial current; the deck
* prints the raw and corrected frequency over 100 cycles, as tune.sp does.
L1 t 0 1n ic=1m
C1 t 0 4.3977e-12
.options method=trap reltol=1e-4
.control
tran 2p 100n 0 2p uic
meas tran t_window trig v(t) val=0 rise=1 td=50n targ v(t) val=0 rise=101 td=50n
meas tran t_first when v(t)=0 rise=1 td=50n
let in_window = (time ge t_first) and (time le t_first + t_window)
let points = mean(in_window)*length(in_window)
let step = t_window/points
let f_raw = 100/t_window
let f_corrected = f_raw*(1 + (2*pi*f_raw*step)^2/12)
print f_raw
print f_corrected
.endc
.end
