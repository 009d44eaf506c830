* Saturation probes: bench copies of a device, driven from its terminals
*
* Extraction renumbers the devices and splits them into fingers, so their
* own vdss can't be read after layout. Each copy below is driven through
* unity VCVSs from the terminals of its device, so at the operating point it
* has the same Vgs, Vds and Vbs and its vdss is that of the device. The
* copies load nothing. Under mismatch they draw their own threshold, which
* moves vdss by a few mV.

.subckt nsat d g s b w=1u l=1u ng=1
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xm dc gc sc bc sg13_lv_nmos w={w} l={l} ng={ng}
.ends nsat

.subckt psat d g s b w=1u l=1u ng=1
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xm dc gc sc bc sg13_lv_pmos w={w} l={l} ng={ng}
.ends psat
