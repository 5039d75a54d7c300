* test stand-in for bias whose outputs follow EN_H through a 1 us lag, scaled to VIN
* after an enable step the 5 uA output is within 5% after ln(20) us, 3.0 us; on a 100 us ramp it has
* settled long before VIN reaches 97% of its final value, so that case reads zero
.subckt bias VIN GND EN_H ENB_H RDY_H IOTA IFILT ILIM
rlag EN_H lagged 1meg
clag lagged GND 1p
bout IOTA GND i=5u*v(lagged)/max(v(VIN), 0.1)
bfilt IFILT GND i=1u*v(lagged)/max(v(VIN), 0.1)
blim ILIM GND i=2u*v(lagged)/max(v(VIN), 0.1)
rready RDY_H EN_H 1k
.ends bias
