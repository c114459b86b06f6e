# Break-before-make measured from VCM

The dacstep bench counts the time that a VCM switch and a reference device of a 256-unit driver are both on. It took the VCM switch's threshold from VCM. After a reference phase the switch's source is the bottom plate, at VREFN for its NMOS or at VREFP for its PMOS, so the switch conducts from a gate level 0.45 V nearer its off level than the bench assumed. The part of the gate's swing in which the switch already conducts was not counted, and the row could not have seen an overlap there.

The bench now takes each device's source as its lower terminal for an NMOS and its higher one for a PMOS, with the bottom plate as one terminal, and it checks the 256-unit drivers of both arrays. The driver was not changed. The row still reads 0 ps at tt and at ss_hot with the macro's reference interface (design-time `signoff sim` runs, schematic).
