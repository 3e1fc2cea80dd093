VCO Start after PD Release
==========================

The first VCO did not start within 100 ns of PD release. Four causes were found in scratch runs. The long-L PMOS mirror slewed too slowly. The tank common mode, falling from VDD, pulled the AC-coupled NMOS gates down. The band-driver outputs were dragged below VSS. The varactor bias line recharged slowly through its mirror.

The mirror PMOS went to L = 0.5 um, a wake helper feeds 70 to 115 uA into the replica node for about 20 ns after release, the band drivers became transmission gates from VM, and VBV came from a ladder. The amplitude now reaches 90 % within 11 to 32 ns of release over the four corners, with IREF arriving 10 ns late.
