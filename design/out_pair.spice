.subckt out_pair base col ref vddb VSS
* mirror reference 1:32
xqref ref refb eref VSS npn13G2 Nx=1
xreref eref VSS VSS rsil w=0.5u l=4.1u
xrref ref refb VSS rhigh w=0.5u l=23.7u
* bottom devices
xq1 mid base e1 VSS npn13G2 Nx=8
xq2 mid base e2 VSS npn13G2 Nx=8
xq3 mid base e3 VSS npn13G2 Nx=8
xq4 mid base e4 VSS npn13G2 Nx=8
xre1 e1 VSS VSS rsil w=4u l=4u
xre2 e2 VSS VSS rsil w=4u l=4u
xre3 e3 VSS VSS rsil w=4u l=4u
xre4 e4 VSS VSS rsil w=4u l=4u
* base ballast from the reference
xrb ref base VSS rppd w=1u l=7.468u
* top devices
xq5 col tb mid VSS npn13G2 Nx=8
xq6 col tb mid VSS npn13G2 Nx=8
xq7 col tb mid VSS npn13G2 Nx=8
xq8 col tb mid VSS npn13G2 Nx=8
* top-base bias and swing split
xrt1 vddb tb VSS rppd w=2u l=4u
xrt2 tb VSS VSS rppd w=0.5u l=13u
xctb tb VSS cap_cmim w=26u l=26u
* mid-node bleed
xrbl mid VSS VSS rppd w=0.5u l=19u
.ends out_pair
