one npn13G2 from ideal sources, newton alone at 110 and 125 C
* The kit's hbt corner comes from a .lib line put after the title. Run with
* -D zero to begin every case from zero junction voltages, else from the model's
* own junction guess.

X1 C B 0 0 npn13G2 Nx=1 selft=0
VC C 0 1
VB B 0 0.7

.control
set num_threads=1
let solved = 0
let failed = 0
foreach temperature 110 125
  foreach base 0.5 0.7 0.8
* each case from a freshly loaded circuit, because a solve starts from the last
    reset
    optran 1 0 0 0 10u 0
    option temp = $temperature
    alter vb dc = $base
    if $?zero
      alter @q.x1.qnpn13g2[off] = 1
    end
    op
    if length(vc#branch) > 0
      let solved = solved+1
      echo "case $temperature $base solved"
    else
      let failed = failed+1
      echo "case $temperature $base failed"
    end
  end
end
echo "solved = $&solved"
echo "failed = $&failed"
.endc
.end
