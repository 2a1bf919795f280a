* matched sense resistors
.subckt sense SREF SREP VDD VSS

* Rref, nine unit resistors in parallel
xrf1 VDD SREF VSS rppd w=5u l=6.28u  ; unit of the emitter resistors, 340 ohm
xrf2 VDD SREF VSS rppd w=5u l=6.28u
xrf3 VDD SREF VSS rppd w=5u l=6.28u
xrf4 VDD SREF VSS rppd w=5u l=6.28u
xrf5 VDD SREF VSS rppd w=5u l=6.28u
xrf6 VDD SREF VSS rppd w=5u l=6.28u
xrf7 VDD SREF VSS rppd w=5u l=6.28u
xrf8 VDD SREF VSS rppd w=5u l=6.28u
xrf9 VDD SREF VSS rppd w=5u l=6.28u

* Rrep, nine unit resistors in parallel
* Rrep is 0.4 % long, so the trim leaves the replica that much below the reference copy.
* That takes out the copy's +0.45 %, the replica's lower VCE (+0.3 %) and stage 2's
* base-current drop (-0.3 %) without touching the emitter resistors' match.
xrp1 VDD SREP VSS rppd w=5u l=6.305u  ; 0.025 um over the unit, about 1.4 ohm
xrp2 VDD SREP VSS rppd w=5u l=6.305u
xrp3 VDD SREP VSS rppd w=5u l=6.305u
xrp4 VDD SREP VSS rppd w=5u l=6.305u
xrp5 VDD SREP VSS rppd w=5u l=6.305u
xrp6 VDD SREP VSS rppd w=5u l=6.305u
xrp7 VDD SREP VSS rppd w=5u l=6.305u
xrp8 VDD SREP VSS rppd w=5u l=6.305u
xrp9 VDD SREP VSS rppd w=5u l=6.305u

* node capacitors
* They are returned to VDD, so a supply step leaves the sensed drops alone.
xcf SREF VDD cap_cmim w=30u l=30u  ; 1.3 pF against kickback
xcp SREP VDD cap_cmim w=30u l=30u

* wire loads
xw1 SREF VSS cparasitic c=30f
xw2 SREP VSS cparasitic c=30f
.ends sense
