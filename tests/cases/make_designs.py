"""Bad design files for the design checks"""

import copy
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FOLDER = Path(__file__).resolve().parent / "designs"


def reference(variant):
    return json.loads((ROOT / "designs" / f"rect900_{variant}.json").read_text())


def setter(*path, value):
    def change(record):
        *parents, last = path
        for key in parents:
            record = record[key]
        record[last] = value
    return change


def rename_key(*path, old, new):
    def change(record):
        for key in path:
            record = record[key]
        record[new] = record.pop(old)
    return change


def duplicate_device(record):
    record["devices"][3] = copy.deepcopy(record["devices"][2])


def drop_device(record):
    record["devices"].pop()


def devices_as_object(record):
    record["devices"] = {device["name"]: device for device in record["devices"]}


def swap_plates(record):
    capacitor = record["capacitors"][1]
    capacitor["top"], capacitor["bottom"] = capacitor["bottom"], capacitor["top"]


def wrap(record):
    record["notes"] = [record["notes"]]


def stack_narrow(record):
    capacitor = record["capacitors"][4]
    capacitor.update(w_um=1.75, stacked=True)


def tie(index, value, body=None):
    def change(record):
        device = record["devices"][index]
        device.update(body=body or device["source"], tie=value)
    return change


def drop_request(record):
    del record["request"]


def in_list(record):
    return [record]


# case: (variant, change made, change)
CASES = {
    "nan_width": ("gb", "devices[0].w_um is NaN", setter("devices", 0, "w_um", value=float("nan"))),
    "infinite_cap": ("gb", "capacitors[1].l_um is Infinity", setter("capacitors", 1, "l_um", value=float("inf"))),
    "negative_infinite_length": ("trad", "devices[2].l_um is -Infinity",
                                 setter("devices", 2, "l_um", value=float("-inf"))),
    "nan_tie_diode": ("gb", "tie_diode_um is NaN", setter("tie_diode_um", value=float("nan"))),
    "bool_stages": ("gb", "stages is true", setter("stages", value=True)),
    "fingers_not_whole": ("gb", "devices[1].fingers is 8.0", setter("devices", 1, "fingers", value=8.0)),
    "width_as_text": ("trad", "devices[5].w_um is the text 40u", setter("devices", 5, "w_um", value="40u")),
    "design_not_an_object": ("gb", "the design is wrapped in a list", in_list),
    "duplicate_device": ("gb", "devices[3] is a second m1_2", duplicate_device),
    "renamed_device": ("gb", "devices[4] is named mx_3", setter("devices", 4, "name", value="mx_3")),
    "device_stage_out_of_range": ("gb", "devices[9].stage is 99", setter("devices", 9, "stage", value=99)),
    "missing_device": ("trad", "the m2 of the last stage is left out", drop_device),
    "device_not_an_object": ("gb", "devices[0] is the text m1_1", setter("devices", 0, value="m1_1")),
    "devices_not_a_list": ("gb", "devices is 5", setter("devices", value=5)),
    "devices_as_object": ("gb", "devices is an object keyed by name", devices_as_object),
    "capacitors_not_a_list": ("trad", "capacitors is the text cc1", setter("capacitors", value="cc1")),
    "cap_stage_out_of_range": ("gb", "capacitors[9].stage is 99", setter("capacitors", 9, "stage", value=99)),
    "cc_on_other_stage": ("gb", "capacitors[2] (cc2) has its top plate on a3", setter("capacitors", 2, "top", value="a3")),
    "cs_plates_swapped": ("trad", "capacitors[1] (cs1) has its plates swapped", swap_plates),
    "small_capacitor": ("gb", "capacitors[0].w_um is 0.995", setter("capacitors", 0, "w_um", value=0.995)),
    "drain_on_other_node": ("gb", "devices[4] (m1_3) has its drain on v1",
                            setter("devices", 4, "drain", value="v1")),
    "wrong_outer": ("trad", "devices[1] (m2_1) has drain as its outer terminal",
                    setter("devices", 1, "outer", value="drain")),
    "misspelt_key": ("gb", "notes is spelt note", rename_key(old="notes", new="note")),
    "misspelt_device_key": ("gb", "devices[5].fingers is spelt finger", rename_key("devices", 5, old="fingers", new="finger")),
    "misspelt_capacitor_key": ("trad", "capacitors[3].w_um is spelt width_um",
                               rename_key("capacitors", 3, old="w_um", new="width_um")),
    "unknown_variant": ("gb", "variant is gate-bulk", setter("variant", value="gate-bulk")),
    "negative_load": ("gb", "request.load is -5", setter("request", "load", value="-5")),
    "request_missing": ("gb", "request is left out", drop_request),
    "request_not_an_object": ("trad", "request is the text 400k", setter("request", value="400k")),
    "request_unknown_field": ("gb", "request has a field vin", setter("request", "vin", value=0.65)),
    "request_variant_mismatch": ("gb", "request.variant is traditional", setter("request", "variant", value="traditional")),
    "request_stage_mismatch": ("trad", "request.stages is 7", setter("request", "stages", value=7)),
    "notes_not_text": ("gb", "notes is a list", wrap),
    "tool_version_not_text": ("gb", "tool_version is 0.1", setter("tool_version", value=0.1)),
    "name_with_space": ("gb", "name has a space", setter("name", value="rect900 gb")),
    "name_with_dotdot": ("gb", "name climbs out of the output folder", setter("name", value="../rect900_gb")),
    "name_with_dash": ("trad", "name has a dash", setter("name", value="rect900-trad")),
    "name_with_leading_digit": ("gb", "name starts with a digit", setter("name", value="900rect_gb")),
    "odd_fingers": ("gb", "devices[0].fingers is 7", setter("devices", 0, "fingers", value=7)),
    "zero_fingers": ("trad", "devices[2].fingers is 0", setter("devices", 2, "fingers", value=0)),
    "trad_body_on_drain": ("trad", "devices[2] (m1_2) has its body on its drain v1",
                           setter("devices", 2, "body", value="v1")),
    "gb_body_on_source": ("gb", "devices[5] (m2_3) has its body on its source v3",
                          setter("devices", 5, "body", value="v3")),
    "trad_tie_source": ("trad", "devices[3] (m2_2) has its body tied to its source v2",
                        tie(3, "source")),
    "gb_tie_body_on_gate": ("gb", "devices[5] (m2_3) is tied to its source with its body left on its gate a3",
                            tie(5, "source", body="a3")),
    "gb_tie_drain": ("gb", "devices[2] (m1_2) has tie drain with its body on its drain v1",
                     tie(2, "drain", body="v1")),
    "trad_with_tie_diode": ("trad", "tie_diode_um is 1.0", setter("tie_diode_um", value=1.0)),
    "small_tie_diode": ("gb", "tie_diode_um is 0.495", setter("tie_diode_um", value=0.495)),
    "finger_past_bin": ("gb", "devices[0].w_um is 2000, at least 100 um a finger", setter("devices", 0, "w_um", value=2000.0)),
    "length_past_bin": ("trad", "devices[1].l_um is 20.2", setter("devices", 1, "l_um", value=20.2)),
    "short_length": ("gb", "devices[3].l_um is 0.145", setter("devices", 3, "l_um", value=0.145)),
    "narrow_finger": ("gb", "devices[6].w_um is 3.32, 0.415 um a finger", setter("devices", 6, "w_um", value=3.32)),
    "stacked_as_text": ("gb", "capacitors[0].stacked is the text true", setter("capacitors", 0, "stacked", value="true")),
    "stacked_as_number": ("trad", "capacitors[3].stacked is 1", setter("capacitors", 3, "stacked", value=1)),
    "stacked_null": ("gb", "capacitors[7].stacked is null", setter("capacitors", 7, "stacked", value=None)),
    "stacked_narrow": ("gb", "capacitors[4] (cc3) is stacked and 1.75 um wide", stack_narrow),
}


def cases():
    """Text of every case file, by case name."""
    texts = {}
    for name, (variant, what, change) in CASES.items():
        record = reference(variant)
        record["notes"] = (f"Generated by tests/cases/make_designs.py from designs/rect900_{variant}.json "
                           f"with one change, which the design checks must refuse: {what}.")
        # A change returns a new record only where the whole design is replaced
        record = change(record) or record
        texts[name] = json.dumps(record, indent=2) + "\n"
    return texts


def main():
    FOLDER.mkdir(exist_ok=True)
    for name, text in cases().items():
        path = FOLDER / f"{name}.json"
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT)}")
    stale = sorted(path.name for path in FOLDER.iterdir() if path.stem not in CASES)
    if stale:
        sys.exit(f"make_designs: {', '.join(stale)} in {FOLDER.relative_to(ROOT)} are no cases, remove them")


if __name__ == "__main__":
    main()
