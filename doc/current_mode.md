# omvote current-mode cells

## 1. Design

The current-mode cells are MOS current-mode logic (MCML) blocks on
sg13_hv_nmos and sg13_hv_pmos at 3.3 V. om_cmlmaj3_eds and om_cmlmaj3_bdd
are majority voters built by the differential-symmetric method and from the
binary decision diagram, as "Current-Mode Digital Circuits" (M.Sc.
dissertation, Universidade de Aveiro, 2010, in translation) defines them in
section 3.1. om_cmlbias supplies the tail bias VBN, and om_cml2cmos restores
full CMOS levels. Both voters, their input stage om_cmos2cml and om_cmlbias
are drawn as blocks and signed off on their extracted netlists, and
doc/cml.md gives their sizing, layout and figures. om_cml2cmos is not built
yet, and signoff/pending holds a row for it.

The cells are judged by the locked specification rows of
signoff/omvote.limits.toml, which hold each voter to a voltage swing ratio
(VSR, I_on / I_SS) of 95 % or more and to its stated swing within 5 % at both
corners.

## 2. Rules from the second review

The rules below bind the design and benches of these cells when they are
built. Each comes from a case of the second review of the plan, and
doc/design_review.rst keeps the case with the run that showed it.

1. Input levels of the VSR and swing benches. Every VSR and swing bench
   drives its inputs at VDD and at VDD less the stated swing of the driving
   cell at that corner, for all three cells and at every point of the I_SS
   sweep. A bench with full CMOS levels puts 0 V on each off gate and reads
   100 % for any sizing.
2. Feeding a voter from the registers. Each copy reaches an MCML voter
   through an MCML buffer, and the buffers count in the study's area and
   power. Driven straight from Q and Q_N, an upset that takes both lines of
   one copy low turns off the bottom pair, the tail current stops and both
   outputs rise to VDD. The voter bench holds each copy's two lines both low,
   then both high, while the other two copies agree, and the voted output
   must stay correct.
3. Delay of each output. tpHL and tpLH of Y and of Y_N are each taken where
   that output passes the midpoint of its own swing. The instant where Y and
   Y_N cross is a separate differential figure, because it is one instant
   for both outputs and can't show a difference between them.
4. Converter levels. om_cml2cmos has limits on the high and the low level of
   Y and on its static supply current, besides the VSR row of its input
   pair. A differential amplifier that drives an inverter directly can't pull
   the inverter's input below the pair's common source. With a 0.5 V input
   swing and the 95 % VSR row, the second review estimates that source above
   1.7 V, so the inverter's NMOS would never turn off. That estimate was
   reasoned from the plan and not simulated. The converter is therefore
   designed to reach the rails, for example with PMOS diode loads whose
   currents are mirrored into a rail-to-rail node.
