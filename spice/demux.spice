* ============================================================================
* demux.spice   Output switches steering each pulse to VDIG or VANA
* ============================================================================

.subckt demux TOPA BOTA TOPB BOTB VDIG VANA VSS
+ G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB

* ---------------------------------------------------------------- VDIG
* S2 at 32 ohm and S3 at 43 ohm at ss_cold with the source at 1.0 V.
XS2DA BOTA G2DA VDIG VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41.0p ad=38.0p ps=228.2u pd=207.6u
XS3DA TOPA G3DA VDIG VSS sg13_hv_nmos w=150u l=0.45u ng=16 as=31.3p ad=28.5p ps=175.4u pd=156.1u
XS2DB BOTB G2DB VDIG VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41.0p ad=38.0p ps=228.2u pd=207.6u
XS3DB TOPB G3DB VDIG VSS sg13_hv_nmos w=150u l=0.45u ng=16 as=31.3p ad=28.5p ps=175.4u pd=156.1u

* ---------------------------------------------------------------- VANA
XS2AA BOTA G2AA VANA VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41.0p ad=38.0p ps=228.2u pd=207.6u
XS3AA TOPA G3AA VANA VSS sg13_hv_nmos w=150u l=0.45u ng=16 as=31.3p ad=28.5p ps=175.4u pd=156.1u
XS2AB BOTB G2AB VANA VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41.0p ad=38.0p ps=228.2u pd=207.6u
XS3AB TOPB G3AB VANA VSS sg13_hv_nmos w=150u l=0.45u ng=16 as=31.3p ad=28.5p ps=175.4u pd=156.1u

* ---------------------------------------------------------------- wire loads
XWD   VDIG VSS  cparasitic c=400f
XWA   VANA VSS  cparasitic c=400f

.ends demux
