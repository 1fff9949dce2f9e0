"""The numpy modulator model: the loop, its spectra, and the hand derivations it is held to."""
