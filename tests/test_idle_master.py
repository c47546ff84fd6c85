# ============================================================================
# test_idle_master.py
# Idle master nodes that the benches may free
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import system  # noqa: E402


@pytest.mark.parametrize("node", [
    "v(xladder.xcore.xga_d1)",
    "v(xladder.xcore.xgd_tail)",
    "v(xladder.xcore.xcma_tb)",
    "v(xladder.xcore.xgb.g2)",
    "v(xladder.xcore.xcmb.xrd.dt)",
])
def test_master_unit_nodes_are_freed(node):
    assert system.IDLE_MASTER.search(node)


@pytest.mark.parametrize("node", [
    "v(xladder.xcore.xg12_d1)",
    "v(xladder.xcore.xg21.s1)",
    "v(xladder.xcore.xcm1.ta)",
    "v(xladder.xcore.ap)",
    "v(xladder.xcore.vcmfba)",
    "v(xladder.xcore.xca_x3p)",
    "v(xladder.xg34.tail)",
    "v(xladder.xc3.x3p)",
])
def test_other_nodes_keep_their_nodesets(node):
    assert not system.IDLE_MASTER.search(node)
