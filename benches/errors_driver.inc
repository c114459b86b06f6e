* Driver transfer rig of the errors bench

* supply, references and sampling off
VDD vdd 0 {vdd}
VSS vss 0 0
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VVCM vcm 0 {vcm}
VSMP smp 0 0

* inputs, one swept while the other is low
VDOWN down 0 0
VUP up 0 0

* bottom plate held at VCM, so that each reference device's current shows its conduction
VBOT bot 0 {vcm}
XDUT down up smp bot vrefp vrefn vcm vdd vss sar_driver weight=256
