SAR DAC weights and linearity

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* references
.include references.inc

* Sampler open, as while a conversion runs
xsampler vcm vcm topp topn vss vdd vss sar_sampler

* Comparator in reset as the top-plate load
vclkc clkcsrc 0 {vdd}
xclkcn clkc clkcsrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkcp clkc clkcsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomparator topp topn clkc outp outn vdd vss sar_comparator

* DC path for the operating point
* 1 Gohm is 20,000 times the top plate's 50 kohm at 1 MHz, and moves no weight by as much as 1 ppm.
rtopp topp vcm 1g
rtopn topn vcm 1g

* Capacitor arrays
xcdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm vss sar_cdac
xcdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vss sar_cdac

* Bottom plates at VCM
* A settled driver holds its plate at a reference, so a source stands in for it, and the weight is the capacitor ratio.
vbp8 bp8 vcm dc 0 ac 0
vbp7 bp7 vcm dc 0 ac 0
vbp6 bp6 vcm dc 0 ac 0
vbp5 bp5 vcm dc 0 ac 0
vbp4 bp4 vcm dc 0 ac 0
vbp3 bp3 vcm dc 0 ac 0
vbp2 bp2 vcm dc 0 ac 0
vbp1 bp1 vcm dc 0 ac 0
vbp0 bp0 vcm dc 0 ac 0
vbn8 bn8 vcm dc 0 ac 0
vbn7 bn7 vcm dc 0 ac 0
vbn6 bn6 vcm dc 0 ac 0
vbn5 bn5 vcm dc 0 ac 0
vbn4 bn4 vcm dc 0 ac 0
vbn3 bn3 vcm dc 0 ac 0
vbn2 bn2 vcm dc 0 ac 0
vbn1 bn1 vcm dc 0 ac 0
vbn0 bn0 vcm dc 0 ac 0

.control
op
echo "Measuring the weight of each capacitor of both arrays"

* Each weight is the top plate's answer to 1 V on its bottom plate alone, at 1 MHz.
foreach array p n
  foreach bit 8 7 6 5 4 3 2 1 0
    let ratio = -1
    alter vb$array$bit acmag = 1
    ac lin 1 1meg 1meg
    let ratio = real(v(top$array))
    echo "array $array bit $bit: weight ratio $&ratio"
    alter vb$array$bit acmag = 0
  end
end
quit
.endc
.end
