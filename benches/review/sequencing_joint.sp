* whisper-tap channel: supply sequencing, vdd and vddd ramp together, reset held
.include benches/review/sequencing.inc
.param order=2
.end
