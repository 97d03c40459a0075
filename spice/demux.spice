* ============================================================================
* demux.spice   Output switches steering each pulse to VDIG or VANA
* ============================================================================

.subckt demux TOPA BOTA TOPB BOTB VDIG VANA VSS
+ G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB

* ---------------------------------------------------------------- VDIG
* S2 at 22 ohm and S3 at 27 ohm at ss_cold with the source at 1.0 V and 10 mV
* across. S3 reads 45 ohm as a chord from a 1.2 V top plate.
XS2DA BOTA G2DA VDIG VSS sg13_hv_nmos w=298.1u l=0.45u ng=31 as=60.09p ad=56.63p ps=333.5u pd=309.9u
XS3DA TOPA G3DA VDIG VSS sg13_hv_nmos w=240u l=0.45u ng=24 as=49.2p ad=45.6p ps=273.8u pd=249.1u
XS2DB BOTB G2DB VDIG VSS sg13_hv_nmos w=298.1u l=0.45u ng=31 as=60.09p ad=56.63p ps=333.5u pd=309.9u
XS3DB TOPB G3DB VDIG VSS sg13_hv_nmos w=240u l=0.45u ng=24 as=49.2p ad=45.6p ps=273.8u pd=249.1u

* ---------------------------------------------------------------- VANA
XS2AA BOTA G2AA VANA VSS sg13_hv_nmos w=298.1u l=0.45u ng=31 as=60.09p ad=56.63p ps=333.5u pd=309.9u
XS3AA TOPA G3AA VANA VSS sg13_hv_nmos w=240u l=0.45u ng=24 as=49.2p ad=45.6p ps=273.8u pd=249.1u
XS2AB BOTB G2AB VANA VSS sg13_hv_nmos w=298.1u l=0.45u ng=31 as=60.09p ad=56.63p ps=333.5u pd=309.9u
XS3AB TOPB G3AB VANA VSS sg13_hv_nmos w=240u l=0.45u ng=24 as=49.2p ad=45.6p ps=273.8u pd=249.1u

.ends demux
