# array-08: readnm's bitline-sag check voided a sample at sf

**What failed.** readnm checked that no bitline sagged more than 5% below VDD at any point of
the two ramps. In the 20-sample run at sf_1v62_m20 sample 19 sagged 84 mV (5.2% of 1.62 V), so
the run printed no figure and the row was "not measured".

**Cause.** The sag is largest at the ends of the ramps, where the forced node sits at 0 and both
of its access devices conduct fully through the buffer's hvt pull-up (cold, 1.62 V). That state
is the instrument's, not a read's; in the read itself the sag is 54 mV at sf and 44 mV at ff.
With ideal bitlines the margin was only 1.2 mV lower (scratch run), so the check was far tighter
than what it guards.

**Fix.** Two checks: the read's operating point within 5% of VDD (the sag that a read has), and
a sanity limit of 10% over the ramps.
