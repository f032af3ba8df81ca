* PHASORS
* From 1 ns to 3 ns, one line of cos and sin for 25.5, 26.5, 27.5 and
* 28.5 GHz.
set first_sample = 2000
set last_sample = 5999
.include benches/two_tone.ctl
echo "tone $&cos_0 $&sin_0 $&cos_1 $&sin_1 $&cos_2 $&sin_2 $&cos_3 $&sin_3" > tone.txt
