.subckt out_pair base col ref vddb VSS
* mirror reference, one emitter against sixteen
xqref ref ref eref VSS npn13G2 Nx=1 ; plain diode, same emitter as each output device
xreref eref VSS VSS rppd w=2u l=1.27u ; about 200 ohm, equal to each output emitter resistor
xrb ref base VSS rppd w=1u l=1.8u ; 500 ohm ballast, keeps the base feed pole near 1 ns

* bottom devices
xqb0 mid base e0 VSS npn13G2 Nx=1 ; one emitter a device, about 0.3 ma at idle and 1.3 ma at pc
xqb1 mid base e1 VSS npn13G2 Nx=1 ; as xqb0
xqb2 mid base e2 VSS npn13G2 Nx=1 ; as xqb0
xqb3 mid base e3 VSS npn13G2 Nx=1 ; as xqb0
xqb4 mid base e4 VSS npn13G2 Nx=1 ; as xqb0
xqb5 mid base e5 VSS npn13G2 Nx=1 ; as xqb0
xqb6 mid base e6 VSS npn13G2 Nx=1 ; as xqb0
xqb7 mid base e7 VSS npn13G2 Nx=1 ; as xqb0
xqb8 mid base e8 VSS npn13G2 Nx=1 ; as xqb0
xqb9 mid base e9 VSS npn13G2 Nx=1 ; as xqb0
xqb10 mid base e10 VSS npn13G2 Nx=1 ; as xqb0
xqb11 mid base e11 VSS npn13G2 Nx=1 ; as xqb0
xqb12 mid base e12 VSS npn13G2 Nx=1 ; as xqb0
xqb13 mid base e13 VSS npn13G2 Nx=1 ; as xqb0
xqb14 mid base e14 VSS npn13G2 Nx=1 ; as xqb0
xqb15 mid base e15 VSS npn13G2 Nx=1 ; as xqb0

* emitter resistors
xre0 e0 VSS VSS rppd w=2u l=1.27u ; about 200 ohm, rppd for its 1.2 ma/um and low tc
xre1 e1 VSS VSS rppd w=2u l=1.27u ; as xre0
xre2 e2 VSS VSS rppd w=2u l=1.27u ; as xre0
xre3 e3 VSS VSS rppd w=2u l=1.27u ; as xre0
xre4 e4 VSS VSS rppd w=2u l=1.27u ; as xre0
xre5 e5 VSS VSS rppd w=2u l=1.27u ; as xre0
xre6 e6 VSS VSS rppd w=2u l=1.27u ; as xre0
xre7 e7 VSS VSS rppd w=2u l=1.27u ; as xre0
xre8 e8 VSS VSS rppd w=2u l=1.27u ; as xre0
xre9 e9 VSS VSS rppd w=2u l=1.27u ; as xre0
xre10 e10 VSS VSS rppd w=2u l=1.27u ; as xre0
xre11 e11 VSS VSS rppd w=2u l=1.27u ; as xre0
xre12 e12 VSS VSS rppd w=2u l=1.27u ; as xre0
xre13 e13 VSS VSS rppd w=2u l=1.27u ; as xre0
xre14 e14 VSS VSS rppd w=2u l=1.27u ; as xre0
xre15 e15 VSS VSS rppd w=2u l=1.27u ; as xre0

* top devices
xqt0 col tbb mid VSS npn13G2 Nx=1 ; cascode, one emitter a device as the bottom row
xqt1 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt2 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt3 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt4 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt5 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt6 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt7 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt8 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt9 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt10 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt11 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt12 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt13 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt14 col tbb mid VSS npn13G2 Nx=1 ; as xqt0
xqt15 col tbb mid VSS npn13G2 Nx=1 ; as xqt0

* top-base bias and swing split
* two diodes in the lower leg cancel the top device's vbe, so the mid node sits near 0.55 vddb at
* every temperature and the two devices share the supply.
xrt1 vddb tb VSS rppd w=2u l=5.58u ; 760 ohm upper leg, 0.3 ma, 50 mv droop at the pc base current, slow_hot
xrt2 tb d2 VSS rppd w=2u l=7.81u ; 1.05 kohm lower leg
xqd2 d2 d2 d1 VSS npn13G2 Nx=1 ; vbe of the top device
xqd1 d1 d1 VSS VSS npn13G2 Nx=1 ; as xqd2, and the clamp threshold
xctb tb VSS cap_cmim w=7.5u l=7.5u ; 0.09 pf against the top cbc, so the top base follows part of the collector swing
xrts tb tbb VSS rppd w=8u l=0.5u ; 25 ohm, damps the negative resistance of the top bases

* swing clamp
* the clamp device rectifies the collector swing through a 0.8 capacitive divider. Its base
* idles 0.4 vd under its threshold, so it steals reference current only past about 0.6 v peak
* at the collector, which holds every vce within 1.5 v at 0 dbm input.
xrka d1 kt VSS rppd w=0.5u l=15.12u ; 8 kohm, with xrkb sets the threshold at 0.6 vd
xrkb kt VSS VSS rppd w=0.5u l=22.81u ; 12 kohm
xrk kt cb VSS rppd w=0.5u l=9.4u ; 5 kohm base feed
xck col cb cap_cmim w=14u l=14u ; 0.3 pf from the collector
xcg cb VSS cap_cmim w=7u l=7u ; 0.08 pf, with xck a divider of 0.8
xqcl ref cb VSS VSS npn13G2 Nx=1 ; pulls reference current, up to about 1 ma at 0 dbm input

* mid-node bleed
xrbl mid VSS VSS rppd w=0.5u l=19u ; discharges the mid node in power-down
.ends out_pair
