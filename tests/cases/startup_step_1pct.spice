* test stand-in for eskora_ldo whose output sits 1% above nominal from 100 us on in a transient and
* at nominal in an operating point, so that the start-up figure must read 1%; with reff_off = 1 its
* filtered reference sits 0.2 mV low, and the final value must be refused
.param reff_off=0
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
bout VOUT GND v=(1.8 + 0.7*(v(RANGE) > 0.6))*(1 + 0.01*(time > 100u))
rsense VSENSE GND 1meg
brdy RDY GND v=v(DVDD)
bfiltered reff GND v=v(VREF) - 0.2m*reff_off
.ends eskora_ldo
