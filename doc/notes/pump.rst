PFD, charge pump, loop filter and lock sampler
==============================================

The PFD reset pulse came out at 386 ps at tt with the AND gate and one inverter in the reset path. The kit flip-flop's own path from RESET_B to Q is four gate stages (about 300 ps), so the extra delay was removed and a single sg13g2_nand2_1 now drives both RESET_B pins. With the pump and the sampler as loads the pulse is still about 380 ps at tt, so the 150 to 250 ps target of the plan cannot be met with sg13g2_dfrbp_1. There is no dead zone, and the longer overlap only adds both currents for the same time, which the UP/DN match keeps small.

The first pump used 1 µm NMOS and PMOS sources. The DN current rose 14% from 0.30 to 0.85 V and was 10% above UP at 0.575 V. Lengthening the sources to 3 µm and the offset sink to 6 µm helped little, because the kit NMOS keeps a low output resistance even at 3 to 6 µm in weak inversion, while the PMOS source stays within 1.5%. With eleven DN fingers the match was within 3% at 0.575 V, but reached 7.7% toward the ends of the compliance range and 4.8% at the ff lock point, and the offset ran from 17.6% to 21% of Icp over vctrl. The DN source and the offset sink now have NMOS cascodes, whose common gate sits 0.22 V above nbias through a 22 kΩ rppd in the reference branch. The cascodes are wide, so that their low Vgs leaves the sources 0.16 to 0.19 V and the cascode still 80 mV when vctrl is at 0.30 V. DN then stays within 2.5% of UP over 0.30 to 0.85 V at tt, ss and ff, and the offset within 0.4 points.

The cascoded sources sit near the knee of weak inversion, so the DN-to-UP ratio follows temperature more than before. At ss and -40 °C DN is 4.7% below UP, and at ff and 125 °C with 1.14 V it is 5.9% above. The offset moves from 18.4% (ff, hot) to 23.9% (ss, cold) of Icp at these crossings.

The static phase error is about 0.1 ns larger than the offset share of the period, because some UP charge is lost at each switch transition, so the bench takes the static error from the held lock run itself.

The first version of the bench read the leftover charge from the drift of vctrl over the last cycles. That drift still held the slow exchange of charge between C2 and C1 (R1·C2 is about 54 ns), which overstated the static error by 0.2 to 0.6 ns and led to a wrong first placement of the lock window. The bench now sums the change of charge on C1, C2 and C3, which R1 and R3 only move between them, and holds fb a second time at the corrected lag.

The lock sampler first sampled DN at the ref edge and UP at the ref falling edge. At ss the slow PFD reset path pulls the late edge of that window in to 3.15 ns, which left only about 0.3 ns beyond the MASH wander. A sg13g2_dlygate4sd2_1 now delays the sampling clock by about 175 ps (240 ps at ss), and the offset was raised to about 20.4% of Icp so that the static error sits near the centre of the window at tt, ss and ff.

The kit buffers that drive ref and fb stalled a lock run at tt and a window run at ss and -40 °C with "timestep too small" at the default step limit of 160 ps. Both runs now limit the step to 80 ps and load the buffer inputs with 10 fF, as a wire would.

The filter fit first started at 1 kHz and failed at ff and 125 °C, where the off preset switches leak about 78 nS into the filter nodes. That leakage is below 1% of the offset current in lock, so the fit now starts at 10 kHz.

Presetting vtune alone would have charged C1 through R3 and R1 from the divider tap, which takes about 10 µs. The preset switch also ties the C1 node to the tap, so the filter settles to the tap within about 1 µs.

The pump bench takes Kvco from the tuning bench's class-C points, which are 42 ns long with the settle aids (VCO tuning bench notes, section Settle aids). Kvco enters only the reference spur, which holds about 17 dB of margin.

The band for 3.30 GHz (N = 13.2) comes from the logic's own band search, run by ``control.search_outcomes`` on the bands' frequencies at the preset vtune of 0.575 V, with the half step, acceptance and target truncation that ``model/control.py`` reads from the RTL. Band 3 is read first and the search decides one band bit a count, as ``band_search`` does. Each count can read either rounding of its 192-cycle window, so the search is followed down both readings wherever they decide differently, and it can return two bands. Every band is simulated once however often the search reads it. A search that ends in BAND_FAIL fails the bench, because 3.30 GHz lies inside the lock range. Each returned band then gets its second point, 0.15 V toward the target, for Kvco and the lock vtune, and is held in lock. Where the search returns two bands, the band with the larger reference spur gives every figure of the bench, and ``band_other`` and ``ref_spur_dbc_other`` give the other.

The earlier bench started in band 2 and interpolated between bracketing bands, which took two or three preset points at tt. The logic's search always reads band 3 first and reads three or four bands at the preset. In ``signoff sim signoff/jiafrac.toml pfd_cp --corner tt`` (schematic, half step 24 and acceptance 71) it read bands 3, 1 and 2 and returned band 2 at 3.3005 GHz, and with the slope point the bench ran four VCO points (26.7, 29.0, 28.3 and 25.2 CPU-seconds) and took 3.6 CPU-minutes in all, against 3.4 to 3.8 at tt in the .ci/run on 47f1f1a. Each mismatch sample also runs one VCO point more than before and took 2.3 to 2.4 CPU-minutes. In sample 4 band 2's count read on both sides of the half step, so the search returned band 2 or 3, and the sample ran five VCO points, held both bands in lock and took 3.2 CPU-minutes. Band 2 gave the larger spur there. The points now share one set of ladder equivalents, which saves 1.4 CPU-seconds for every point after the first.
