.subckt filter vctl vint vss
xr1 vctl vint vss rppd w=1u l=116.5u $ 30 kohm, width shared with the ring's rs

* c1, ten units of 4 pf
xc1a vint vss cap_cmim w=51.6u l=51.6u
xc1b vint vss cap_cmim w=51.6u l=51.6u
xc1c vint vss cap_cmim w=51.6u l=51.6u
xc1d vint vss cap_cmim w=51.6u l=51.6u
xc1e vint vss cap_cmim w=51.6u l=51.6u
xc1f vint vss cap_cmim w=51.6u l=51.6u
xc1g vint vss cap_cmim w=51.6u l=51.6u
xc1h vint vss cap_cmim w=51.6u l=51.6u
xc1i vint vss cap_cmim w=51.6u l=51.6u
xc1j vint vss cap_cmim w=51.6u l=51.6u

xc2 vctl vss cap_cmim w=16.1u l=16.1u $ 0.4 pf
.ends filter
