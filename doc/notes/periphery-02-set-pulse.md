# periphery-02: the set pulse did not flip the cycle latch

**Seen:** same scratch run, after periphery-01: at the clock edge SETPN went low for about 100 ps and
ACT rose to 0.68 V, then fell back; no access started.

**Cause:** the pulse was closed by CLK through three minimum inverters (about 30 ps each at tt), and
ACT carried the whole fan-out (latch enable, PDEN, WEN, SAE and precharge paths), so the SR latch's
feedback could not settle within the pulse.

**Fix:** the pulse is closed through five inverters at L = 0.35 um (about 250 ps at tt), and ACT
drives only its latch partner and one inverter; a buffered copy ACTD carries the fan-out. The rerun
set ACT on every edge with CS high.
