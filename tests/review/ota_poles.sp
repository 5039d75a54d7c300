Eskora OTA and follower open loop, loaded by the pass device at 20 mA
.include ../../ip/ota.spice
.include ../../ip/pass.spice
.include ../../ip/fbdiv.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 range=0 iload=20m

vin vin 0 {vdd}
ven en 0 {vdd}
vref reff 0 1.2
vrange r25 0 {vdd*range}
vrangeb r25b 0 {vdd*(1-range)}
ibias ibias 0 5u

* the loop is closed for dc through 1 kH and opened for ac by 1 F
xota vin 0 reff fb_ac gate en ibias ota
xpass vin gate vout sense pass
vsense sense vout 0
* trim dac at code 63, the untrimmed output
xdiv vout 0 fb_dc r25 r25b vin vin vin vin vin vin 0 0 0 0 0 0 0 vin fbdiv
lopen fb_dc fb_ac 1k
cinject fb_ac drive 1
vdrive drive 0 dc 0 ac 1
iload vout 0 {iload}
cout vout 0 1u

.control
op
ac dec 40 1k 1g
meas ac ota_gain_db find vdb(gate) at=1k
let corner_level = ota_gain_db - 3
meas ac ota_p1_hz when vdb(gate)=corner_level fall=1
let phase_deg = 180/pi*cph(v(gate))
meas ac phase_1k find phase_deg at=1k
let lag_deg = phase_1k - phase_deg
meas ac ota_p2_hz when lag_deg=135 rise=1
print ota_gain_db ota_p1_hz ota_p2_hz
.endc
.end
