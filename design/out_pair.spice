.subckt out_pair base col ref vddb VSS
* mirror reference 1:32
xqref ref refb eref VSS npn13G2 Nx=1 ; one emitter against 32
xreref eref VSS VSS rsil w=0.5u l=64u ; about 900 ohm, tracks the output degeneration
xrref ref refb VSS rhigh w=0.5u l=23.7u ; about 64 kohm, isolates the diode from rf
* bottom devices
xq1 mid base e1 VSS npn13G2 Nx=8 ; 32 emitters share the pc current, under 2.5 ma peak each
xq2 mid base e2 VSS npn13G2 Nx=8 ; as xq1
xq3 mid base e3 VSS npn13G2 Nx=8 ; as xq1
xq4 mid base e4 VSS npn13G2 Nx=8 ; as xq1
xre1 e1 VSS VSS rsil w=1u l=4u ; about 32 ohm, holds the gain flat as the bias rises
xre2 e2 VSS VSS rsil w=1u l=4u ; as xre1
xre3 e3 VSS VSS rsil w=1u l=4u ; as xre1
xre4 e4 VSS VSS rsil w=1u l=4u ; as xre1
* base ballast from the reference
xrb ref base VSS rppd w=1u l=7.468u ; about 2 kohm, current-like base feed
* top devices
xq5 col tb mid VSS npn13G2 Nx=8 ; cascode, sized as the bottom device
xq6 col tb mid VSS npn13G2 Nx=8 ; as xq5
xq7 col tb mid VSS npn13G2 Nx=8 ; as xq5
xq8 col tb mid VSS npn13G2 Nx=8 ; as xq5
* top-base bias and swing split
xrt1 vddb tb VSS rppd w=2u l=4u ; upper leg of the top-base divider
xrt2 tb VSS VSS rppd w=0.5u l=13u ; lower leg of the divider
xctb tb VSS cap_cmim w=26u l=26u ; 1 pf, with the divider evens the peak vce of both devices
* mid-node bleed
xrbl mid VSS VSS rppd w=0.5u l=19u ; discharges the mid node in power-down
.ends out_pair
