"""Request parsing"""

import pytest

from argrectsizer.request import Request, RequestError, format_value, parse_value

VALID = {"load": "400k", "vout": "1.2", "freq": "900meg"}


@pytest.mark.parametrize("text, value", [("400k", 400e3), ("900e6", 900e6), ("10p", 10e-12), ("1.2", 1.2),
                                         ("2.4G", 2.4e9), ("1meg", 1e6), ("1m", 1e-3), ("3.3MEG", 3.3e6)])
def test_parse(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("value, text", [(400e3, "400k"), (900e6, "900meg"), (10e-12, "10p"), (1.2, "1.2"),
                                         (2.4e9, "2.4g"), (1e-3, "1m"), (0, "0")])
def test_format_round_trip(value, text):
    assert format_value(value) == text
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["40x", "", "k", "1.2.3", "1e", "nan", "inf", "1 k"])
def test_garbled_number(text):
    with pytest.raises(RequestError, match=r"^load: "):
        parse_value(text, "load")


def test_capital_m_is_refused():
    with pytest.raises(RequestError, match=r"^freq: .*ambiguous"):
        Request(**{**VALID, "freq": "900M"})


def test_defaults():
    request = Request(**VALID)
    assert request.cload == pytest.approx(10e-12)
    assert (request.variant, request.short_variant, request.stages) == ("gate-bulk", "gb", "auto")
    assert request.amplitude == 0.65


@pytest.mark.parametrize("field, good, bad", [("load", "1f", "0"), ("cload", "0", "-1f"), ("vout", "1.8", "1.8001"),
                                              ("vout", "1u", "0"), ("freq", "1", "0"), ("stages", 1, 0),
                                              ("stages", "6", "6.5"), ("stages", 32, 33),
                                              ("amplitude", "0.9", "0.9001"), ("amplitude", "1u", "0"),
                                              ("variant", "dc-bulk", "dcbulk")])
def test_limits(field, good, bad):
    Request(**{**VALID, field: good})
    with pytest.raises(RequestError, match=rf"^{field}: "):
        Request(**{**VALID, field: bad})


@pytest.mark.parametrize("text", ["nan", "-0.1"])
def test_amplitude_refusals(text):
    with pytest.raises(RequestError, match=r"^amplitude: "):
        Request(**VALID, amplitude=text)


def test_to_dict_round_trip():
    request = Request(**VALID, amplitude="0.8", variant="dc-bulk", stages=5)
    record = request.to_dict()
    assert record["amplitude"] == "800m"
    assert Request.from_dict(record) == request
    assert Request.from_dict(Request(**VALID).to_dict()).amplitude == 0.65


def test_from_dict_names_missing_and_unknown_fields():
    assert Request.from_dict({**VALID, "stages": "4"}).stages == 4
    with pytest.raises(RequestError, match=r"^vout: missing"):
        Request.from_dict({"load": "400k", "freq": "900meg"})
    with pytest.raises(RequestError, match=r"^power: not a request field"):
        Request.from_dict({**VALID, "power": "1u"})
    with pytest.raises(RequestError, match=r"^request: "):
        Request.from_dict(["400k"])


@pytest.mark.parametrize("record, field", [({"stages": "\u00b2"}, "stages"), ({"load": 10 ** 400}, "load"),
                                           ({"variant": []}, "variant"), ({"variant": {"gb": 1}}, "variant")])
def test_odd_values_are_one_line_refusals(record, field):
    fields = {"load": "400k", "vout": 1.2, "freq": 900e6} | record
    with pytest.raises(RequestError, match=rf"^{field}: "):
        Request.from_dict(fields)
