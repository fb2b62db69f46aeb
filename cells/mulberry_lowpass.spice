.subckt mulberry_lowpass vin vout vcm clk trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* BIAS AND TRIM
xbias ib1 ib2 ib3 vdd vss bias
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trima trimb ib3 vdd vss trim_dac

* BIQUAD
xint1 vin vout v1 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib1 trima trimb vdd vss integ1
xint2 v1 vout vcm p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 vdd vss integ2

* CLOCK PHASES
* The generator comes last, so that a bench that drops most of its line draws
* the same mismatch for every other device.
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss nonoverlap

* WIRE ESTIMATES
* phase lines run along both integrators
cwp1 p1 vss 30f
cwp1b p1b vss 30f
cwp1e p1e vss 30f
cwp1eb p1eb vss 30f
cwp2 p2 vss 30f
cwp2b p2b vss 30f
cwp2e p2e vss 30f
cwp2eb p2eb vss 30f
cwv1 v1 vss 20f
cwvout vout vss 20f
cwtrima trima vss 10f
cwtrimb trimb vss 10f
.ends
