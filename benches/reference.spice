* Nominal reference current at 27 C; the bench's IREF is IREF0*T/300.15 K
.param iref0=5.1n
* VCM against mid-supply, a bench parameter for the tolerance rows
.param vcmoff=0
