* test stand-in for eskora_ldo that follows min(VIN - 0.2 V, 2.5 V) through a second-order lag of
* 20 kHz and damping 0.5; the 0.3 V recovery step overshoots by 16.3%, 1.96% of 2.5 V, and the ring
* stays inside 0.1% from 71.0 us after the edge (a fourth-order Runge-Kutta integration of the
* same circuit and input, 1 ns steps)
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
btarget target GND v=min(v(VIN) - 0.2, 2.5)
rdamp target ring 125.6637
lring ring lagged 1m
cring lagged GND 63.32574n
eout VOUT GND lagged GND 1
rsense VSENSE GND 1meg
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
