* whisper-tap channel: the function bench with vref fed through 10 kohm and 10 pF, outside its bound
.include benches/function.sp
.param ref_resistance=10k ref_capacitance=10p
.end
