# Layout: the script stopped without a GDS and exited 0

After the pull-down sources and the filtered fixed sources were merged into `circuits/vco.spice`,
`make gds` printed nothing, returned 0 and wrote no `build/gds/vco.gds`. The script had found 31 devices
with no place in the layout and stopped with `raise SystemExit(message)`, but `klayout -zz` drops a
SystemExit that carries a message and exits 0, so neither the message nor the failure reached make.

The script now writes its message to stderr and exits with code 1, which klayout passes on.
