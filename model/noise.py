# Sampled noise of the loop

BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


def ktc(capacitance, celsius):
    """Variance of the voltage that one sampling leaves on a capacitor."""
    return BOLTZMANN * kelvin(celsius) / capacitance


def sampling(capacitance, celsius):
    """Differential input variance a cycle of a sampling capacitor per side, both phases."""
    return 4 * ktc(capacitance, celsius)


def refresh(refresh_capacitance, shift_capacitance, celsius):
    """Input variance a cycle of the four level-shift refreshes of one integrator together."""
    return (2 + refresh_capacitance / shift_capacitance) * ktc(refresh_capacitance, celsius)


def second_stage(input_capacitance, reference_capacitance, celsius):
    """Variance a cycle of Ca2 and Cb2, referred to the second integrator's input."""
    charge = 4 * BOLTZMANN * kelvin(celsius) * (input_capacitance + reference_capacitance)
    return charge / input_capacitance**2


def amplifier(density, tau):
    """Variance of white noise of one-sided density at the summing node, sampled by a loop of time constant tau."""
    return density / (4 * tau)


def in_band(variance, osr=250):
    return variance / osr
