.subckt bias VIN GND EN_H ENB_H RDY_H IOTA IFILT ILIM

* core, 2 x 2 uA
xdio1 nbias nbias GND GND sg13_hv_nmos w=4u l=8u ; unit of 1 uA, long for matching and output resistance
xdio2 nbias nbias GND GND sg13_hv_nmos w=4u l=8u ; unit
xcasdio1 ncas ncas nbias GND sg13_hv_nmos w=4u l=2u ; cascode unit, sets ncas one vgs above nbias
xcasdio2 ncas ncas nbias GND sg13_hv_nmos w=4u l=2u ; cascode unit
xbeta1 nmid nbias rdeg GND sg13_hv_nmos w=4u l=8u ; eight units give k = 4
xbeta2 nmid nbias rdeg GND sg13_hv_nmos w=4u l=8u ; unit
xbeta3 nmid nbias rdeg GND sg13_hv_nmos w=4u l=8u ; unit
xbeta4 nmid nbias rdeg GND sg13_hv_nmos w=4u l=8u ; unit
xbeta5 nmid nbias rdeg GND sg13_hv_nmos w=4u l=8u ; unit
xbeta6 nmid nbias rdeg GND sg13_hv_nmos w=4u l=8u ; unit
xbeta7 nmid nbias rdeg GND sg13_hv_nmos w=4u l=8u ; unit
xbeta8 nmid nbias rdeg GND sg13_hv_nmos w=4u l=8u ; unit
xbetacas1 pbias ncas nmid GND sg13_hv_nmos w=4u l=2u ; cascode unit, holds nmid at the diode's vds
xbetacas2 pbias ncas nmid GND sg13_hv_nmos w=4u l=2u ; cascode unit
xrdeg rdeg GND GND rppd w=1u l=95u b=1 ; about 50 kohm for 2 uA at tt
xpmir ncas pbias VIN VIN sg13_hv_pmos w=4u l=10u ; long, its vsd follows VIN
xpdio pbias pbias VIN VIN sg13_hv_pmos w=4u l=10u ; matches xpmir

* start-up
xstart pbias start nbias GND sg13_hv_nmos w=0.3u l=10u ; weak, limits the current overshoot
xstartsw startsw ENB_H VIN VIN sg13_hv_pmos w=0.5u l=0.45u ; switch
* the pull-up has its gate on GND, so its kick stays at 14 to 48% of the unit current at
* every corner; a gate on ncas let go at 4% of the unit at ss_cold
xstartpu1 startpu1 GND startsw VIN sg13_hv_pmos w=0.3u l=25u ; long stack, 0.3 uA at tt
xstartpu2 startpu2 GND startpu1 VIN sg13_hv_pmos w=0.3u l=25u ; stack
xstartpu3 startpu3 GND startpu2 VIN sg13_hv_pmos w=0.3u l=25u ; stack
xstartpu4 start GND startpu3 VIN sg13_hv_pmos w=0.3u l=25u ; stack
xstartpd start nbias GND GND sg13_hv_nmos w=4u l=8u ; unit, twice the pull-up at the worst corner
xstartoff start ENB_H GND GND sg13_hv_nmos w=0.5u l=0.45u ; switch

* enable
xenp pbias EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.45u ; switch
xenn nbias ENB_H GND GND sg13_hv_nmos w=0.5u l=0.45u ; switch

* iota, 5 uA
xiota1 iotas nbias GND GND sg13_hv_nmos w=4u l=8u ; unit
xiota2 iotas nbias GND GND sg13_hv_nmos w=4u l=8u ; unit
xiota3 iotas nbias GND GND sg13_hv_nmos w=4u l=8u ; unit
xiota4 iotas nbias GND GND sg13_hv_nmos w=4u l=8u ; unit
xiota5 iotas nbias GND GND sg13_hv_nmos w=4u l=8u ; unit
xiotacas1 IOTA ncas iotas GND sg13_hv_nmos w=4u l=2u ; cascode unit
xiotacas2 IOTA ncas iotas GND sg13_hv_nmos w=4u l=2u ; cascode unit
xiotacas3 IOTA ncas iotas GND sg13_hv_nmos w=4u l=2u ; cascode unit
xiotacas4 IOTA ncas iotas GND sg13_hv_nmos w=4u l=2u ; cascode unit
xiotacas5 IOTA ncas iotas GND sg13_hv_nmos w=4u l=2u ; cascode unit

* ifilt, 1 uA
xifilt1 ifilts nbias GND GND sg13_hv_nmos w=4u l=8u ; unit
xifiltcas1 IFILT ncas ifilts GND sg13_hv_nmos w=4u l=2u ; cascode unit

* ilim, 2 uA
xilim1 ilims nbias GND GND sg13_hv_nmos w=4u l=8u ; unit
xilim2 ilims nbias GND GND sg13_hv_nmos w=4u l=8u ; unit
xilimcas1 ILIM ncas ilims GND sg13_hv_nmos w=4u l=2u ; cascode unit
xilimcas2 ILIM ncas ilims GND sg13_hv_nmos w=4u l=2u ; cascode unit

* supply detector
* vinok rises once VIN exceeds ncas plus one vsg, about 2.5 V at tt.
xvinpu vinok ncas VIN VIN sg13_hv_pmos w=2u l=2u ; sets the threshold
xvinpd vinok nbias GND GND sg13_hv_nmos w=2u l=8u ; half unit, 0.5 uA

* core running
xrunpu running pbias VIN VIN sg13_hv_pmos w=1u l=10u ; quarter of xpdio, charges a gate only
xrunpd running start GND GND sg13_hv_nmos w=0.5u l=0.45u ; switch
xrunoff running ENB_H GND GND sg13_hv_nmos w=0.5u l=0.45u ; switch

* core regulating
* Near zero current, below about 1.4 V, i(xbeta) is about four times i(xdio) and the supply
* detector reads high. xstarvepd copies the diode side and xstarvepu the other side, about 2 to 1,
* so starved stays high while i(xbeta) is above about twice i(xdio).
xstarvepu starved pbias VIN VIN sg13_hv_pmos w=0.5u l=10u ; 0.3 uA, narrow device reads about 15% high
xstarvepd starved nbias GND GND sg13_hv_nmos w=2.6u l=8u ; 0.65 uA
xstarveoff starved EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.45u ; switch
xreginvp regulated starved VIN VIN sg13_hv_pmos w=0.6u l=0.45u ; minimum inverter
xreginvn regulated starved GND GND sg13_hv_nmos w=0.3u l=0.45u ; minimum inverter

* ready
* A nand input that floats low at a low supply keeps RDY_H low.
xnandp1 readyn vinok VIN VIN sg13_hv_pmos w=0.6u l=0.45u ; minimum
xnandp2 readyn running VIN VIN sg13_hv_pmos w=0.6u l=0.45u ; minimum
xnandp3 readyn regulated VIN VIN sg13_hv_pmos w=0.6u l=0.45u ; minimum
xnandp4 readyn EN_H VIN VIN sg13_hv_pmos w=0.6u l=0.45u ; minimum
xnandn1 readyn vinok nand1 GND sg13_hv_nmos w=0.6u l=0.45u ; stack of four
xnandn2 nand1 running nand2 GND sg13_hv_nmos w=0.6u l=0.45u ; stack of four
xnandn3 nand2 regulated nand3 GND sg13_hv_nmos w=0.6u l=0.45u ; stack of four
xnandn4 nand3 EN_H GND GND sg13_hv_nmos w=0.6u l=0.45u ; stack of four
xoutp RDY_H readyn VIN VIN sg13_hv_pmos w=1u l=0.45u ; drives one level-shifter inverter
xoutn RDY_H readyn GND GND sg13_hv_nmos w=0.5u l=0.45u ; drives one level-shifter inverter

* wire estimates
cw_nbias nbias GND 3f
cw_ncas ncas GND 3f
cw_pbias pbias GND 3f
cw_rdeg rdeg GND 3f
cw_nmid nmid GND 3f
cw_start start GND 3f
cw_vinok vinok GND 3f
cw_starved starved GND 3f
cw_regulated regulated GND 3f
cw_running running GND 3f
cw_readyn readyn GND 3f
cw_en EN_H GND 3f
cw_enb ENB_H GND 3f
cw_rdy RDY_H GND 3f

.ends bias
