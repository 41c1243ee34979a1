.subckt ota_wiring VSS OUTP OUTN FOLDP FOLDN CMC TAIL
* Estimated wire loads of the OTA, for its own bench only. The bare ota carries none, because the
* drawn core gets its loads from extraction and LVS refuses ideal elements.
XW1 OUTP VSS cparasitic c=5f
XW2 OUTN VSS cparasitic c=5f
XW3 FOLDP VSS cparasitic c=3f
XW4 FOLDN VSS cparasitic c=3f
XW5 CMC VSS cparasitic c=5f
XW6 TAIL VSS cparasitic c=3f
.ends ota_wiring
