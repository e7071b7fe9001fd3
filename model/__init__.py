# Error model of the modulator
