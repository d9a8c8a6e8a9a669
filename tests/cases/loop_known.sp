Known loop for the double-injection test
* Amplifier of gain -1000 behind 10 kOhm into a 100 kOhm, 10 pF load, fed back
* through a 1 MOhm, 1 pF pole. Break between the amplifier (a) and the load (b).
Eamp ea 0 in 0 -1000
Ro ea a 10k
Vinj b a dc 0 ac 1
Iinj 0 b dc 0 ac 0
Rl b 0 100k
Cl b 0 10p
R1 b in 1meg
C1 in 0 1p
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 20 1 1e9
let va = v(a)
let vb = v(b)
let vr = real(va)
let vi = imag(va)
let br = real(vb)
let bi = imag(vb)
wrdata voltage.dat vr vi br bi
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1e9
let ia = -i(vinj)
let ir = real(ia)
let ii = imag(ia)
wrdata current.dat ir ii
.endc
.end
