# SG13G2 is not drawn yet: every primitive stops here with a clear message.
set ::pip::kit ""
error "pip: the SG13G2 adapter is not built yet (kit ihp); only sky130 draws today"
