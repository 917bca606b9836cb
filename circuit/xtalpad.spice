* Crystal pin pad
.global sub!
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"

* Kit analog pad, ESD to the IO ring, plus pad metal, bond wire and package
.subckt xtalpad PAD VDDIO VSS
xpad VSS VSS VSS VDDIO PAD padres sg13g2_IOPadAnalog
cpackage PAD VSS 1p
.ends xtalpad

* Merged pad for long transients
* Each parallel group of the kit cell is one instance with m. The clamps are
* off and their mismatch does not matter here, so the merge changes only the
* run time.
.subckt xtalpad_merged PAD VDDIO VSS
xnclamp PAD noff VSS VSS sg13_hv_nmos w=4.4u l=0.6u m=20 $ 20 clamp fingers
xnoff VSS noff sub! rppd w=0.5u l=3.54u $ clamp gate tie
xpclamp PAD poff VDDIO VDDIO sg13_hv_pmos w=6.66u l=0.6u m=40 $ 40 clamp fingers
xpoff VDDIO poff sub! rppd w=0.5u l=12.9u $ clamp gate tie
xdcn VSS PAD dantenna w=27.78u l=1.26u m=2 $ primary diode to the IO ground
xdcp PAD VDDIO dpantenna w=27.78u l=1.26u m=2 $ primary diode to the IO supply
xsecond PAD padres sub! rppd w=1u l=2u $ secondary series resistor
xsecn VSS padres dantenna w=0.64u l=3.1u $ secondary diode
xsecp padres VDDIO dpantenna w=4.98u l=0.64u $ secondary diode
cpackage PAD VSS 1p
.ends xtalpad_merged
