"""cap_cmim arrays signed off"""

CMIM_ARRAYS = {
    # Smallest legal array. It is sized by unit, so the value it is held to is the one the generator
    # computes from the model card, 9.024 fF.
    "cmim_min": dict(rows=1, columns=1, unit=2.4),
    # the comparator's AC-coupling capacitor on INP, and the matching one from INN to VSS
    "cmim_2p": dict(rows=2, columns=2, farads=2e-12),
    # the same with a ring of dummy units on VSS, for the matched pair
    "cmim_2p_ring": dict(rows=2, columns=2, farads=2e-12, dummies=True),
    # The regulator's decoupling on VREG, in full. The amplifier writes it as ten 57.68 um units, and LVS holds
    # the merged area and perimeter to 1 %, so the array is two rows of five.
    "cmim_50p": dict(rows=2, columns=5, farads=50e-12),
    # Q2's collector decoupling CB2. The amplifier writes it as thirteen 59.86 um units, and LVS holds
    # the merged area and perimeter to 1 %, so the array is one row of thirteen.
    "cmim_70p": dict(rows=1, columns=13, farads=70e-12),
}
