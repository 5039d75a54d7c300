Eskora output trim at 1 mA without mismatch: the search at a shifted VREF
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0 iload=1m vref=1.2
.include trim_pins.spice
.option abstol=1e-14
.csparam trim_range={range} trim_vin={vdd}

* the pwl shapes are a power-up for the settling transient; op, ac and noise use the dc values
vin vin 0 dc {vdd} pwl(0 0 20u {vdd})
vdvdd dvdd 0 {dvdd}
vref vref_source 0 {vref}
rref vref_source vref 10k
ven en_source 0 dc {dvdd} pwl(0 0 25u 0 30u {dvdd})
ren en_source en 1k
vrange range_source 0 {dvdd*range}
rrange range_source range 1k
vbyp byp_source 0 dc 0 pwl(0 {dvdd} 150u {dvdd} 151u 0)
rbyp byp_source byp 1k

xdut vin 0 vout vout vref dvdd en range byp rdy
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 eskora_ldo
crdy rdy 0 5f
vnominal nominal 0 {1.8+0.7*range}
iload vout 0 dc {iload} pwl(0 0 100u 0 110u {iload})
cout vout esr 1u
resr esr 0 10m

.control
if $?trim_point
  * a copy loaded by the trim search, which goes on in the deck that loaded it
else
  if $?settled
    op
    if abs(v(xdut.reff) - v(vref)) gt 1e-4
      echo "settle: REFF is more than 0.1 mV from VREF, so the operating point is not the true one"
    else
      let err_pct = (v(vout)/v(nominal) - 1)*100
      print err_pct
      setcs bench_root = $ROOT
      source $ROOT/benches/trim_search.ngs
    end
  else
    * power-up with the bypass closed, in a process of its own, then the analysis from the nodesets
    * that it wrote, because a cold operating point can land in a half-started bias or an uncharged
    * filter
    set settled
    shell sh $ROOT/benches/settle.sh 350u 5u 1u
    source settled.sp
  end
end
.endc
.end
