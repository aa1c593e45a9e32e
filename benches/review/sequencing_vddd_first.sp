* whisper-tap channel: supply sequencing, vddd ramps first, vdd from 12 us, reset held
.include benches/review/sequencing.inc
.param order=1
.end
