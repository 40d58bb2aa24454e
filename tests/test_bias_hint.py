import re

import bias_hint


def test_prefix_is_replaced_on_every_node():
    text = bias_hint.bias_hint("")
    nodes = re.findall(r"v\(([^)]*)\)", text)
    assert nodes and all(not node.startswith("xdut.") for node in nodes)
    assert "v(xbias.core_a)" in text and "v(nbias)" in text and "v(ngain)" in text


def test_default_keeps_the_macro_names():
    assert "v(xdut.xbias.core_a)" in bias_hint.bias_hint()
