* REJECTION STIMULUS
* The deck sets tone_cycles, the cycles of the tone in a 16-sample record. The input sits at
* vref - 0.5 V through the valid wait, then carries a 1.0 Vpp tone centred on vref, whose mean
* gives the second level of the DC gain. Tones at fs/2 and fs/4 run three times, at 0, 90 and
* 180 degrees, because a fixed pattern of the switch sequence adds to their residual at a phase
* that one run cannot find, and the sampled amplitude at fs/2 depends on the tone's phase.
.param settle={fast ? 29 : 16}
.param phased={tone_cycles == 8 || tone_cycles == 4}
.param t_tone={mid + (settle - 1)*ts}
.param t_second={phased ? t_tone + 26*ts : 1}
.param t_third={phased ? t_tone + 52*ts : 1}
.param f_tone={tone_cycles/(16*ts)}
bstimulus stimulus 0 v = time < t_tone ? vref_level - 0.5 :
+ (time < t_second ? vref_level + 0.5*sin(2*pi*f_tone*(time - t_tone) + pi/6) :
+ (time < t_third ? vref_level + 0.5*sin(2*pi*f_tone*(time - t_second) + 2*pi/3) :
+ vref_level + 0.5*sin(2*pi*f_tone*(time - t_third) + 7*pi/6)))
vsegment segment 0 pwl(0 1 {t_tone} 1 {t_tone+1n} 3 {t_second} 3 {t_second+1n} 4 {t_third} 4
+ {t_third+1n} 5)
