"""ngspice log checks"""

from havring import spice


def test_dropped_initial_condition_is_an_error():
    log = "Warning : IC on non-existent node - nosuch, ignored\n   Please check line .ic v(nosuch)=0.5\n"
    assert spice.ERROR.findall(log)


def test_known_errors_are_found():
    for line in ("Error: no such device", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                 "Warning: singular matrix:  check node x"):
        assert spice.ERROR.findall(line + "\n"), line


def test_ordinary_warnings_pass():
    log = ("Warning: redefinition of .subckt sg13g2_inv_1, ignored\n"
           "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n")
    assert not [line for line in spice.ERROR.findall(log) if line]
