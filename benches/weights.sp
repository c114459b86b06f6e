SAR capacitor array weights

* Supplies
vss vss 0 0
vcm vcm 0 {vcm}

* Array with its top plate held at VCM for DC
* 1 Gohm is 20,000 times the top plate's 50 kohm at 1 MHz, and moves no weight by as much as 1 ppm.
xcdac top b8 b7 b6 b5 b4 b3 b2 b1 b0 vcm vss sar_cdac
rtop top vcm 1g

* Bottom plates at VCM, as settled drivers hold them
vb8 b8 vcm dc 0 ac 0
vb7 b7 vcm dc 0 ac 0
vb6 b6 vcm dc 0 ac 0
vb5 b5 vcm dc 0 ac 0
vb4 b4 vcm dc 0 ac 0
vb3 b3 vcm dc 0 ac 0
vb2 b2 vcm dc 0 ac 0
vb1 b1 vcm dc 0 ac 0
vb0 b0 vcm dc 0 ac 0

.control
op
echo "Measuring each weight's top-plate ratio"
foreach bit 0 1 2 3 4 5 6 7 8
  let ratio = -1
  alter vb$bit acmag = 1
  ac lin 1 1meg 1meg
  let ratio = real(v(top))
  echo "array a bit $bit: weight ratio $&ratio"
  alter vb$bit acmag = 0
end
quit
.endc
.end
