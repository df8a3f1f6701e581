* PLAIN FVF REFERENCE AND ENABLE
* VC0 is 1.2 V less M1's Vsg at tt and 1 mA, rounded to 5 mV. One run of baseline_vout at tt
* with VC at 0.546 V gave Vsg1 = 605.8 mV at 26.0 uA, so VC0 = 0.595 V. It is held at every
* corner, as a plain FVF's reference would be fixed once.
.param vc0=0.595
VCS VCS 0 {vc0}
RVC VCS VC 10k
VENS ENS 0 {vdd}
REN ENS EN 1k
