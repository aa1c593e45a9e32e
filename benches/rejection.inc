* REJECTION STIMULUS
* The deck sets tone_cycles, the cycles of the tone in a 16-sample record. The input sits at
* vref - 0.5 V through the valid wait, then carries a 1.0 Vpp tone centred on vref, whose mean
* gives the second level of the DC gain. At fs/2 the tone runs a second time, 90 degrees on,
* because the sampled amplitude of a tone at fs/2 depends on its phase.
.param settle={fast ? 29 : 16}
.param t_tone={mid + (settle - 1)*ts}
.param t_second={tone_cycles == 8 ? t_tone + 26*ts : 1}
.param f_tone={tone_cycles/(16*ts)}
bstimulus stimulus 0 v = time < t_tone ? vref_level - 0.5 :
+ (time < t_second ? vref_level + 0.5*sin(2*pi*f_tone*(time - t_tone) + pi/6)
+ : vref_level + 0.5*sin(2*pi*f_tone*(time - t_second) + 2*pi/3))
vsegment segment 0 pwl(0 1 {t_tone} 1 {t_tone+1n} 3 {t_second} 3 {t_second+1n} 4)
