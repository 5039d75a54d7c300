* trim pins of the analog macro, set as the sequencer maps the range's trim code; code 0, the
* untrimmed output of either range, is dac code 63. The trim search sweeps vcode.
.param trim=0
vcode dac_code 0 {range > 0.5 ? 63 - trim : 63 - 2*trim}
btrim0 trim0_source 0 v={dvdd}*(floor((v(dac_code) + 0.5)/1) - 2*floor((v(dac_code) + 0.5)/2))
btrim1 trim1_source 0 v={dvdd}*(floor((v(dac_code) + 0.5)/2) - 2*floor((v(dac_code) + 0.5)/4))
btrim2 trim2_source 0 v={dvdd}*(floor((v(dac_code) + 0.5)/4) - 2*floor((v(dac_code) + 0.5)/8))
btrim3 trim3_source 0 v={dvdd}*(floor((v(dac_code) + 0.5)/8) - 2*floor((v(dac_code) + 0.5)/16))
btrim4 trim4_source 0 v={dvdd}*(floor((v(dac_code) + 0.5)/16) - 2*floor((v(dac_code) + 0.5)/32))
btrim5 trim5_source 0 v={dvdd}*(floor((v(dac_code) + 0.5)/32) - 2*floor((v(dac_code) + 0.5)/64))
btrim6 trim6_source 0 v={dvdd}*(floor((v(dac_code) + 0.5)/64) - 2*floor((v(dac_code) + 0.5)/128))
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
rtrim5 trim5_source trim5 1k
rtrim6 trim6_source trim6 1k
