* Highest bank code that the trim search found at any corner crossing, for the
* loop bench's second run. Written by `make crossings` (python -m ctdsm.crossings)
* from commit 8ced67a with uncommitted changes; do not edit by hand.
.param code_crossing_high = 13
