* TONE RECORD
* The deck sets tone_a and tone_b, each in cycles per `reads` samples (tone_b 0 for one tone),
* phases (3, or 2 for odd multiples of fs/8 alone), reads (24, or 12 for fs/2 alone), and tone_c and
* tone_d, a second pair that follows the first at the same phases (0 for none). The input sits
* at vref - 0.5 V through the valid wait, which gives the DC level of segment 1, then carries the
* tones, 0.5 V peak each, at 0, 90 and 180 degrees in segments of reads + 8 samples: seven samples
* to fill the taps, the reads, and a guard sample that is marked 0 and not read, because the step
* into the next segment kicks vref half a sample before that read. Segment lengths are multiples
* of four, which keeps the rotation frame of every segment's reads in step for each multiple of
* fs/8.
.param amplitude=0.5
.param dc_samples={fast ? 30 : 17}
.param span={reads + 8}
.param t_first={mid + (dc_samples - 1)*ts}
.param f_a={tone_a/(reads*ts)} f_b={tone_b/(reads*ts)} f_c={tone_c/(reads*ts)} f_d={tone_d/(reads*ts)}
.param t2={t_first+span*ts} t3={t_first+2*span*ts} t4={t_first+3*span*ts} t5={t_first+4*span*ts}
+ t6={t_first+5*span*ts}
.func pair(f1, f2, second, t0, phase) {amplitude*(sin(2*pi*f1*(time - t0) + phase)
+ + (second > 0 ? sin(2*pi*f2*(time - t0) + phase) : 0))}
bstimulus stimulus 0 v = time < t_first ? vref_level - 0.5 : vref_level + (
+ time < t2 ? pair(f_a, f_b, tone_b, t_first, pi/6) :
+ (time < t3 || phases < 3 ? pair(f_a, f_b, tone_b, t2, 2*pi/3) :
+ (time < t4 || tone_c == 0 ? pair(f_a, f_b, tone_b, t3, 7*pi/6) :
+ (time < t5 ? pair(f_c, f_d, tone_d, t4, pi/6) :
+ (time < t6 ? pair(f_c, f_d, tone_d, t5, 2*pi/3) : pair(f_c, f_d, tone_d, t6, 7*pi/6))))))
* markers 3 to 5 for the first pair's phases and 6 to 8 for the second's
vsegment segment 0 pwl(0 1 {t_first-ts} 1 {t_first-ts+1n} 0
+ {t_first} 0 {t_first+1n} 3 {t2-ts} 3 {t2-ts+1n} 0
+ {t2} 0 {t2+1n} 4 {t3-ts} 4 {t3-ts+1n} {phases > 2 ? 0 : 4}
+ {t3} {phases > 2 ? 0 : 4} {t3+1n} {phases > 2 ? 5 : 4} {t4-ts} {phases > 2 ? 5 : 4}
+ {t4-ts+1n} {tone_c > 0 ? 0 : 5} {t4} {tone_c > 0 ? 0 : 5} {t4+1n} {tone_c > 0 ? 6 : 5}
+ {t5-ts} {tone_c > 0 ? 6 : 5} {t5-ts+1n} {tone_c > 0 ? 0 : 5} {t5} {tone_c > 0 ? 0 : 5}
+ {t5+1n} {tone_c > 0 ? 7 : 5} {t6-ts} {tone_c > 0 ? 7 : 5} {t6-ts+1n} {tone_c > 0 ? 0 : 5}
+ {t6} {tone_c > 0 ? 0 : 5} {t6+1n} {tone_c > 0 ? 8 : 5})
