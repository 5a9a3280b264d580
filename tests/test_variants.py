"""Generator variant list tests"""

import json
import tomllib

import pytest

from conftest import CASES, ROOT, set_key
from estuary import layout, template, variants
from estuary.errors import EstuaryError
from estuary.topology import data, sized_devices

LISTING = CASES / "sizes" / "variants.json"
RAW = json.loads(LISTING.read_text())


@pytest.fixture(scope="module")
def listed():
    return variants.read(LISTING, template.read(ROOT / "template" / "double_row.json"))


def finger_widths(variant):
    return {sized.device.name: (sized.device.slot, sized.w / sized.fingers, sized.fingers)
            for sized in sized_devices(variant.topology, variant.sizes)}


def test_configuration_names_every_variant(listed):
    configuration = tomllib.loads((ROOT / "signoff" / "variants.toml").read_text())
    assert configuration["library"]["cells"] == [variant.name for variant in listed]


@pytest.mark.parametrize("name", sorted(data().TOPOLOGIES))
def test_each_topology_is_covered(listed, name):
    limits = layout.slot_limits(template.read(ROOT / "template" / "double_row.json").path)
    mine = [variant for variant in listed if variant.topology.name == name]
    print(f"{name}: {len(mine)} variants")
    assert len(mine) >= 12

    # least and greatest of every slot, odd widths and two fingers
    fingers = [finger_widths(variant) for variant in mine]
    for device in data().TOPOLOGIES[name].devices:
        drawn = [widths[device.name][1] for widths in fingers]
        assert min(drawn) == pytest.approx(0.30), device.name
        assert max(drawn) == pytest.approx(limits[device.slot]), device.name
    assert any(round(value * 1000) % 10 for variant in mine for value in variant.sizes.values())
    if any(isinstance(device.fingers, str) for device in data().TOPOLOGIES[name].devices):
        assert any(count == 2 for widths in fingers for _, _, count in widths.values())


def test_review_case_is_listed(listed):
    case = {"first_n_w": 0.455, "first_p_w": 1.215, "second_n_w": 0.805, "second_p_w": 0.305}
    assert any(all(variant.sizes.get(key) == value for key, value in case.items()) for variant in listed)


BROKEN = [
    ("variants.0.name", "LSUP_V02", "used twice"),
    ("variants.0.name", "no name", "is not a cell name"),
    ("variants.0.topology", "NOKIT", "topology 'NOKIT'"),
    ("variants.0.sizes.in_n_w", 2.205, "sizes.in_n_w"),
    ("variants.0.sizes.out_nf", 0, "finger count"),
    ("variants.0.about", None, "exactly the keys"),
    ("variants", [], "at least one entry"),
]


@pytest.mark.parametrize("key, value, words", BROKEN)
def test_broken_listing_fails(tmp_path, key, value, words):
    path = tmp_path / "variants.json"
    path.write_text(json.dumps(set_key(RAW, key, value)))
    with pytest.raises(EstuaryError) as failure:
        variants.read(path, template.read(ROOT / "template" / "double_row.json"))
    print(failure.value)
    assert "variants.json" in str(failure.value) and words in str(failure.value)


@pytest.mark.parametrize("text", [None, "{\"variants\": [", "[]"])
def test_missing_or_garbled_listing_fails(tmp_path, text):
    path = tmp_path / "variants.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(EstuaryError) as failure:
        variants.read(path, template.read(ROOT / "template" / "double_row.json"))
    print(failure.value)
    assert "variants.json" in str(failure.value)
