import re

import pytest

from benches import block_runs


def test_plates_alone_keep_every_block_but_the_drivers():
    text = block_runs.plates_alone()
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert instances[0] == "XCMP"
    assert {"XSP", "XSN", "XDP", "XDN"} <= set(instances)
    assert not any(re.fullmatch(r"XR[PN]\d+", name) for name in instances)
    assert not re.search(r"\b(up|dn)\d+\b", text)
    header = text.splitlines()[0].split()
    assert header[:2] == [".subckt", "sar_plates"]
    assert header[-26:] == [f"b{side}{k}" for side in "pn" for k in range(13)]
    assert text.count(".ends") == 1


def test_a_missing_print_fails():
    with pytest.raises(RuntimeError, match="printed no top_p3"):
        block_runs.printed("top_p2 = 0.75\n", "top_p3")
