# Wrong decision at ff_hot

comparator_timing at ff_hot fails at a common mode of VDD/8 with +0.01 LSB (8.8 uV), where DECN fires instead of DECP (comparator_timing, ff_hot, spice/comparator.spice). The schematic is symmetric, so the error has to come from something that depends on the decision before, such as charge left on the tail or the latch from the previous decision of the other sign, or kickback onto the inputs. The cause has not been found yet.
