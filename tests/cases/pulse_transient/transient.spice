* pulse_transient: one CLK high pulse after a stored 0
* ----------------------------------------------------------------------------
* transient.spice  one narrow CLK high pulse, Q read 13 ns after it rises
* ----------------------------------------------------------------------------
.include "setup.spice"
.include "stimulus.spice"

.control
set num_threads=1
tran 10p 34n 0 10p

* stored level, level after the pulse, and the pulse width at 50% of 1.8 V
meas tran q_before find v(q) at=19.9n
meas tran q_after find v(q) at=33n
meas tran width_drawn trig v(clk) val=0.9 rise=2 targ v(clk) val=0.9 fall=2
echo @@value q_before $&q_before
echo @@value q_after $&q_after
echo @@value width_drawn $&width_drawn
echo @@end
.endc
.end
