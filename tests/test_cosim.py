"""Build of the sequencer library for d_cosim"""

import pytest

from vernotch import cosim


def test_shim_resends_after_a_repeated_input():
    text = (cosim.shim_sources() / "verilator_shim.cpp").read_text()
    patched = cosim.resend_after_rejection(text)
    assert patched.count("resend |=") == 2
    assert "memset(previous_output, 2, sizeof previous_output);" in patched
    assert patched.startswith("#include <cstring>")


def test_shim_of_another_shape_is_refused():
    text = (cosim.shim_sources() / "verilator_shim.cpp").read_text()
    with pytest.raises(cosim.CosimError):
        cosim.resend_after_rejection(text.replace("    topp->eval();\n", "    topp->eval(); \n", 1))
