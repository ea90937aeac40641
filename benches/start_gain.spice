* Huskel start-up gain: conductance across the tank at its resonance, linearised at the enabled operating point
.param code=0 tune_high=0
.param t_enable=1n band1={floor(code/2)} band0={code-2*floor(code/2)} noise_scale=1
.param vtune={0.1+tune_high*(vdd-0.2)}
.include macro_bench.spice

* test current into tank_p, out of tank_n
IAC xdut.tank_n xdut.tank_p dc 0 ac 1

* The admittance across the tank is that of the core, the buffer and the
* inductor in parallel, so where its susceptance crosses zero its conductance
* is the net loss at resonance: negative means the pair out-drives the tank and
* the oscillation grows. ac computes it whether or not the operating point is
* stable.
.control
foreach code 0 1 2 3
  foreach tune_high 0 1
    alterparam code=$code
    alterparam tune_high=$tune_high
    reset
    ac lin 401 1.8g 2.8g
    let y = 1/(v(xdut.tank_p) - v(xdut.tank_n))
    let g = real(y)
    let b = imag(y)
    meas ac f0 when b=0
    meas ac g0 find g at=f0
    echo "code $code tune_high $tune_high f0 $&f0 g0 $&g0" >> start_gain.txt
    destroy all
  end
end
.endc
.end
