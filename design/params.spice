* conversion window taps, shared by every bench
.param vrefn_level=0.0751
.param vrefp_level=0.2001
.param vsens=0.9
.param clock_period=8.3333333u
