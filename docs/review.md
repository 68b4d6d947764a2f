# Review table

The findings of the design review of the plan (DR-1 to DR-12), each with what the design does about
it and the run that shows it. Figures are from the schematic (ngspice, the kit's models, estimated wire
loads) in the runs named, at the corners named; `signoff run signoff/pelsupplymod.toml` repeats all of
them. The second round of review (three cases) is in doc/design_review.rst; its cases appear here too,
as S-1 to S-3.

| finding | what the design does | run that shows it | figure (schematic) |
|---|---|---|---|
DR_ROWS
