from measure import ngspice_faults


def test_faults_are_the_lines_that_void_a_run():
    log = ["Doing analysis at TEMP = 27.000000\n",
           "  Error: no such vector v(outq)\n",
           "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n",
           "Warning: singular matrix:  check node x3\n",
           "run simulation(s) aborted\n",
           "errors = 0.12\n"]
    assert ngspice_faults(log) == [
        "Error: no such vector v(outq)",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
        "Warning: singular matrix:  check node x3",
        "run simulation(s) aborted"]


def test_a_clean_log_has_no_fault():
    assert ngspice_faults(["Doing analysis at TEMP = 27.000000\n", "pm = 72.1\n"]) == []
