* Crystal pin pad
.global sub!
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"

* Kit analog pad, ESD to the IO ring, plus pad metal, bond wire and package
.subckt xtalpad PAD VDDIO VSS
xpad VSS VSS VSS VDDIO PAD padres sg13g2_IOPadAnalog
cpackage PAD VSS 1p
.ends xtalpad
