"""Placement description: JSON round trip and validation messages (patlo/placement.py)."""
import copy
import json

import pytest

from patlo import primitives as P
from patlo.placement import Description, DescriptionError, validate


@pytest.fixture(scope="module")
def pair():
    return P.Pair("sg13_hv_nmos", 4, 1, 8, "ABBA/BAAB", 1, "ptap")


def test_json_round_trip_equals_original(pair):
    text = pair.to_json()
    back = Description.from_json(text)
    assert back == pair
    assert back.to_json() == text


def _set_kind(d):
    d.devices[0].kind = "nokit"


def _slot_missing_device(d):
    d.slots[0].device = "MZ"


def _ring_kind(d):
    d.rings[0].kind = "nring"


def _ring_spacing(d):
    d.rings[0].spacing = -0.1


def _ring_spacing_nan(d):
    d.rings[0].spacing = float("nan")


def _port_on_no_net(d):
    d.ports.append("NOWHERE")


def _net_current(d):
    d.nets[0].current_ma = -1.0


def _net_current_nan(d):
    d.nets[0].current_ma = float("nan")


@pytest.mark.parametrize("spoil, field", [
    (_set_kind, "devices[0].kind"),
    (_slot_missing_device, "slots[0].device"),
    (_ring_kind, "rings[0].kind"),
    (_ring_spacing, "rings[0].spacing"),
    (_ring_spacing_nan, "rings[0].spacing"),
    (_port_on_no_net, "ports"),
    (_net_current, "nets[0].current_ma"),
    (_net_current_nan, "nets[0].current_ma"),
], ids=["kind", "slot_device", "ring_kind", "ring_spacing_negative", "ring_spacing_nan",
        "port_on_no_net", "net_current_negative", "net_current_nan"])
def test_validation_names_bad_field(pair, spoil, field):
    d = copy.deepcopy(pair)
    spoil(d)
    with pytest.raises(DescriptionError) as e:
        validate(d)
    msg = str(e.value)
    assert "\n" not in msg
    assert field in msg, msg


def test_kind_message_contains_kind(pair):
    d = copy.deepcopy(pair)
    d.devices[0].kind = "nokit"
    with pytest.raises(DescriptionError, match="kind"):
        validate(d)


@pytest.mark.parametrize("text", ["{not json", "", "[]", "null", '"pair"',
                                  '{"name": "x", "devices": [{"bogus": 1}]}',
                                  '{"name": "x", "devices": 5}',
                                  '{"name": "x", "children": [{}]}'],
                         ids=["broken", "empty", "list", "null", "string", "unknown_key",
                              "devices_not_list", "child_without_description"])
def test_garbled_json_fails(text):
    with pytest.raises(DescriptionError):
        Description.from_json(text)


def _params_list(j):
    j["devices"][0]["params"] = ["w", "l"]


def _nets_string(j):
    j["devices"][0]["nets"] = "dgsb"


def _slot_device_list(j):
    j["slots"][0]["device"] = ["MA"]


def _encloses_number(j):
    j["rings"][0]["encloses"] = 5


@pytest.mark.parametrize("spoil", [_params_list, _nets_string, _slot_device_list, _encloses_number],
                         ids=["params_list", "nets_string", "slot_device_list", "encloses_number"])
def test_wrong_typed_field_fails_with_description_error(pair, spoil):
    # JSON that parses but holds a field of the wrong type is a bad description, not a crash
    j = json.loads(pair.to_json())
    spoil(j)
    with pytest.raises(DescriptionError):
        Description.from_json(json.dumps(j))


def test_mirror_default_ratio_is_one_to_four():
    m = P.Mirror("sg13_hv_nmos", 2, 2)
    assert (len(m.units("MA")), len(m.units("MB"))) == (1, 4)
