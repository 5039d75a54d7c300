* test stand-in for eskora_ldo whose output sits at the nominal of its RANGE (low percent below it)
* and whose VIN current is made of pulses: 80 mA before enable, then first and second ampere at 20
* and 40 us, and rise ampere 10 us after RANGE rises at 220 us, so that the start-up peak is the
* larger of first and second and the RANGE peak is rise
.param first=0.04 second=0.05 rise=0.07 low=0
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
bout VOUT GND v=(1.8 + 0.7*(v(RANGE) > 0.6))*(1 - low/100)
brdy RDY GND v=v(DVDD)*(v(EN) > 0.6)
ibefore VIN GND pwl(0 0 3u 0 3.5u 0.08 4u 0.08 4.5u 0)
ifirst VIN GND pwl(0 0 20u 0 20.5u {first} 23u {first} 23.5u 0)
isecond VIN GND pwl(0 0 40u 0 40.5u {second} 43u {second} 43.5u 0)
irise VIN GND pwl(0 0 230u 0 230.5u {rise} 233u {rise} 233.5u 0)
rsense VSENSE GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
