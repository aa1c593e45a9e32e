* whisper-tap channel: supply sequencing, vdd ramps first, vddd from 12 us, reset held
.include benches/review/sequencing.inc
.param order=0
.end
