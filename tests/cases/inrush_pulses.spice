* test stand-in for eskora_ldo whose output sits at the nominal of its RANGE (low percent below it)
* and whose VIN current is made of pulses: 80 mA before enable, first and second ampere at 20 and
* 40 us, rise ampere 10 us after RANGE rises at 220 us (the deck raises it only while en_off is 0),
* and again ampere from 206 us, while the output also sits dip percent low. The start-up peak is the
* larger of first and second, the RANGE peak is rise, and once EN returns at 202 us the peak is
* again and the dip is dip percent
.param first=0.04 second=0.05 rise=0.07 low=0 again=0.03 dip=0
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
bout VOUT GND v=(1.8 + 0.7*(v(RANGE) > 0.6))*(1 - low/100 - dip/100*(time > 205u)*(time < 215u))
brdy RDY GND v=v(DVDD)*(v(EN) > 0.6)
ibefore VIN GND pwl(0 0 3u 0 3.5u 0.08 4u 0.08 4.5u 0)
ifirst VIN GND pwl(0 0 20u 0 20.5u {first} 23u {first} 23.5u 0)
isecond VIN GND pwl(0 0 40u 0 40.5u {second} 43u {second} 43.5u 0)
irise VIN GND pwl(0 0 230u 0 230.5u {rise*(en_off < 1n)} 233u {rise*(en_off < 1n)} 233.5u 0)
iagain VIN GND pwl(0 0 206u 0 206.5u {again} 209u {again} 209.5u 0)
rsense VSENSE GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
