* RC low pass, written out with wrdata for the model tests
R1 in out 10k
C1 out 0 1n
V1 in 0 dc 0 ac 1
.control
set num_threads=1
noise v(out) V1 dec 2 10 1e6
setplot noise1
wrdata rc_noise_two_vectors.txt onoise_spectrum inoise_spectrum
wrdata rc_noise.txt onoise_spectrum
ac dec 2 10 1e6
wrdata rc_ac.txt v(out)
wrdata rc_ac_two_vectors.txt v(out) v(in)
.endc
.end
