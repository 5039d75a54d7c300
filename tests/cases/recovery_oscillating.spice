* test stand-in for eskora_ldo that follows min(VIN - 0.2 V, 2.5 V) with a steady 50 kHz oscillation
* of 12.5 mV on top; the output peaks 0.5% above its final value and never stays within 0.1% of it
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
bout VOUT GND v=min(v(VIN) - 0.2, 2.5) + 0.0125*sin(2*pi*50k*time)
rsense VSENSE GND 1meg
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
