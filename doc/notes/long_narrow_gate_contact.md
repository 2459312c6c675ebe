# Gate contact of a long narrow transistor

On a 0.15 um wide transistor with a 1 um gate (KD1 and KD2 of the charge pump), the generator's gate contact pad spans the whole gate length, and its corners come 0.15 um from the Metal1 of the source and drain (M1.b), whether or not the gate via is on. These two devices are generated without gate contacts; the gate poly is extended 0.5 um past the channel and carries a single hand-drawn contact 0.35 um out, at least 0.19 um from the diffusion (Cnt.e asks for 0.14 um).
