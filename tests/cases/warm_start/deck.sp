two npn13G2 behind a resistor
X1 C B 0 0 npn13G2 Nx=1 selft=0
X2 C B2 0 0 npn13G2 Nx=1 selft=0
RB B2 B 1k
VC C 0 dc 1 pwl(0 0 10n 1)
VB B 0 dc 0.7 pwl(0 0 10n 0.7)
.control
tran 1n 30n uic
.endc
.end
