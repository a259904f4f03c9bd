import math

import pytest

from impadine import noiseshare


def raw(densities):
    """A one-point ASCII raw file as ngspice's write makes it for the noise1 plot."""
    names = ["frequency"] + list(densities)
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{2.14e9:.15e}"] + [f"\t{value:.15e}" for value in densities.values()]
    return "\n".join(lines) + "\n"


def write(tmp_path, densities):
    path = tmp_path / noiseshare.RECORD
    path.write_text(raw(densities))
    return path


def bias(name="xr_bias", body=3e-9, head=4e-9):
    return {f"onoise_r.xlna.xbias.{name}.rbody": body, f"onoise_r.xlna.xbias.{name}.rhead": head,
            f"onoise_r.xlna.xbias.{name}.rbody_thermal": body}


# KNOWN ANSWERS

def test_a_quarter_of_the_noise_power_is_1_25_db(tmp_path):
    densities = bias() | {"onoise_r.xlna.xamp.xcore.xr_gnd": 2e-9, "onoise_spectrum": 1e-8}
    share, device = noiseshare.rbias_share_db(noiseshare.read_raw(write(tmp_path, densities)))
    assert device == "xr_bias"
    assert share == pytest.approx(-10 * math.log10(0.75), rel=1e-9)  # 1.249 dB


def test_an_extracted_name_is_found_by_kind(tmp_path):
    densities = bias("x12", body=1e-9, head=0.0) | {"onoise_spectrum": 1e-8}
    share, device = noiseshare.rbias_share_db(noiseshare.read_raw(write(tmp_path, densities)))
    assert device == "x12"
    assert share == pytest.approx(-10 * math.log10(0.99), rel=1e-9)


def test_the_head_counts_as_much_as_the_body(tmp_path):
    one = noiseshare.rbias_share_db(bias(body=3e-9, head=4e-9) | {"onoise_spectrum": 1e-8})[0]
    other = noiseshare.rbias_share_db(bias(body=4e-9, head=3e-9) | {"onoise_spectrum": 1e-8})[0]
    assert one == pytest.approx(other, rel=1e-12)


# BAD RECORDS

def test_two_resistors_fail():
    with pytest.raises(noiseshare.ShareError, match="2 res_high_po"):
        noiseshare.rbias_share_db(bias("x1") | bias("x2") | {"onoise_spectrum": 1e-8})


def test_no_resistor_fails():
    with pytest.raises(noiseshare.ShareError, match="0 res_high_po"):
        noiseshare.rbias_share_db({"onoise_r.xlna.xamp.xcore.xr_gnd": 1e-9, "onoise_spectrum": 1e-8})


def test_a_missing_head_fails():
    with pytest.raises(noiseshare.ShareError, match="rhead"):
        noiseshare.rbias_share_db({"onoise_r.xlna.xbias.x1.rbody": 1e-9, "onoise_spectrum": 1e-8})


def test_a_share_above_the_total_fails():
    with pytest.raises(noiseshare.ShareError, match="of the output noise"):
        noiseshare.rbias_share_db(bias(body=1e-8, head=1e-8) | {"onoise_spectrum": 1e-8})


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(noiseshare.ShareError, match="no noise record"):
        noiseshare.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("damage", ["cut", "word", "binary"])
def test_a_garbled_record_fails(tmp_path, damage):
    text = raw(bias() | {"onoise_spectrum": 1e-8})
    if damage == "cut":
        text = text[: text.rindex("\t")]
    elif damage == "word":
        text = text.replace("4.000000000000000e-09", "nan-ish")
    else:
        text = text.replace("Values:", "Binary:")
    path = tmp_path / noiseshare.RECORD
    path.write_text(text)
    with pytest.raises(noiseshare.ShareError):
        noiseshare.read_raw(path)


def test_the_command_fails_on_a_bad_record(tmp_path, capsys):
    path = tmp_path / noiseshare.RECORD
    path.write_text("Title: nothing\n")
    assert noiseshare.main([str(path)]) == 1
    assert "not an ASCII raw file" in capsys.readouterr().err
