# Metal1 under the PRE_N contact below minimum area

The first precharge switch failed Magic's M1.d at the PRE_N gate contact. Its Metal1 was only the
poly contact and the Via1 landing, 0.21 by 0.32 um (0.067 um2 against 0.09 um2). The Metal1 pad
now spans the 0.3 um poly pad, 0.096 um2. Every other contact-and-via landing in the foot was
drawn 0.3 um wide from the start for the same reason.
