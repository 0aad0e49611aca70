* pulse_probe: CLK high pulses over Q loads and widths after a stored 0
* ----------------------------------------------------------------------------
* probe.spice  the pulse transient over a grid of Q loads and widths
* ----------------------------------------------------------------------------
.include "setup.spice"
.include "stimulus.spice"

.control
set num_threads=1

* each entry: its own load and width, read as in the pulse transient
foreach load 0.0005 0.03 0.08 0.16
  foreach width 0.176 0.30 0.60 0.70
    alterparam load = $load
    alterparam width = $width
    reset
    tran 10p 34n 0 10p
    meas tran q_before find v(q) at=19.9n
    meas tran q_after find v(q) at=33n
    meas tran width_drawn trig v(clk) val=0.9 rise=2 targ v(clk) val=0.9 fall=2
    echo @@entry $load $width $&q_before $&q_after $&width_drawn
    destroy all
  end
end
echo @@end
.endc
.end
