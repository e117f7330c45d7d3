* conversion window taps, shared by every bench
.param vrefn_level=0.227
.param vrefp_level=0.445
.param vsens=0.9
.param clock_period=8.3333333u
