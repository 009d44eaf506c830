* iwafe two-tone intermodulation, 2.40 and 2.41 GHz at prf dBm each, LO 2.37 GHz
.include netlist/iwafe.spice
.param prf=-40 rf_on=1
.include benches/drive.spice

* Second tone as a current of EMF/50 into the pin, beside the drive's 50 ohm.
* That is the Norton form of a second EMF in series with the first, so both
* tones come from the same 50 ohm source.
irf2 0 rf sin(0 {ars/50} 2.41e9)

.control
option gear reltol=1e-4
set wr_singlescale
set wr_vecnames

* The IM3 products settle more slowly than the gain, so 60 ns of settling, then
* 100 ns: whole periods of 10 MHz, so of every tone and product. The 20 ns
* before the window are kept for the settling check.
tran 4.17p 160.1n 39.5n 8.33p
wrdata sweep_two_tone.dat v(rf) v(ifp) v(ifn)
.endc
.end
