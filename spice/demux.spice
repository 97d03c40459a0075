* ============================================================================
* demux.spice   Output switches steering each pulse to VDIG or VANA
* ============================================================================

.subckt demux TOPA BOTA TOPB BOTB VDIG VANA VSS
+ G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB

* ---------------------------------------------------------------- VDIG
* S2 at 26 ohm and S3 at 32 ohm at ss_cold with the source at 1.0 V and 10 mV
* across. S3 reads 54 ohm as a chord from a 1.2 V top plate.
XS2DA BOTA G2DA VDIG VSS sg13_hv_nmos w=250u l=0.45u ng=26 as=50.4p ad=47.5p ps=279.7u pd=259.9u
XS3DA TOPA G3DA VDIG VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41.0p ad=38.0p ps=228.2u pd=207.6u
XS2DB BOTB G2DB VDIG VSS sg13_hv_nmos w=250u l=0.45u ng=26 as=50.4p ad=47.5p ps=279.7u pd=259.9u
XS3DB TOPB G3DB VDIG VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41.0p ad=38.0p ps=228.2u pd=207.6u

* ---------------------------------------------------------------- VANA
XS2AA BOTA G2AA VANA VSS sg13_hv_nmos w=250u l=0.45u ng=26 as=50.4p ad=47.5p ps=279.7u pd=259.9u
XS3AA TOPA G3AA VANA VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41.0p ad=38.0p ps=228.2u pd=207.6u
XS2AB BOTB G2AB VANA VSS sg13_hv_nmos w=250u l=0.45u ng=26 as=50.4p ad=47.5p ps=279.7u pd=259.9u
XS3AB TOPB G3AB VANA VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41.0p ad=38.0p ps=228.2u pd=207.6u

.ends demux
