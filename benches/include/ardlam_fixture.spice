* tile fixture: bias line for VU, neighbours, reference currents and column loads

* The tile itself is instantiated at the deck's top level, so that probes of
* its inner nets reach the extracted netlist. The tile and its reference
* currents draw through vsense, the bias generator does not.
.subckt bench_fixture VDD VDDT PD0 PD1 PD2 PD3 VU IREF0 IREF1 IREF2 IREF3 OUT0 OUT1 OUT2 OUT3
+ ibg=1n iamp=40n iref=50n
vsense VDD VDDT 0
xvu VDD 0 VU bench_vu iamp={iamp}

* neighbours sit at the same background
iph1 PD1 0 {ibg}
iph2 PD2 0 {ibg}
iph3 PD3 0 {ibg}
cpd0 PD0 0 100f
cpd1 PD1 0 100f
cpd2 PD2 0 100f
cpd3 PD3 0 100f

* reference currents come from the pixel supply
iref0 VDDT IREF0 {iref}
iref1 VDDT IREF1 {iref}
iref2 VDDT IREF2 {iref}
iref3 VDDT IREF3 {iref}

* column loads
cout0 OUT0 0 500f
cout1 OUT1 0 500f
cout2 OUT2 0 500f
cout3 OUT3 0 500f
.ends bench_fixture
