* noise_resistor
* Two 10 kOhm resistors, each held at ground through a 0 V sense source, give a
* differential current density of 8 k T / R, read through a 1 V/A source as in the noise bench
.options sparse
Vin drive 0 DC 0 AC 1                             $ .noise needs an input source
Rdrive drive 0 1k                                 $ load for Vin, not seen at the output
Rp p 0 10k                                        $ 1.3 pA/sqrt(Hz) at 27 C
Rn n 0 10k                                        $ same as Rp
Vsensep p 0 0
Vsensen n 0 0
Hdifference out 0 POLY(2) Vsensep Vsensen 0 1 -1  $ 1 V/A on ip - in
.control
set num_threads=1
noise v(out) Vin dec 10 100 20g
setplot noise1
write noise.raw frequency onoise_spectrum
.endc
.end
