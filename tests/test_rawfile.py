import numpy as np
import pytest

from camis import rawfile
from camis.rawfile import RawFileError

RESISTANCE = 1e3
CAPACITANCE = 1e-12


def small_record():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    return {"time": time, "v(out)": np.array([0.0, 0.5, 0.75, 0.875]), "i(v1)": -time * 1e5}


def small_spectrum():
    frequency = np.array([1e3, 1e4, 1e5])
    return {"frequency": frequency, "v(out)": 1 / (1 + 1j * frequency / 1e4)}


# NGSPICE OUTPUT

@pytest.fixture(scope="module")
def rc_folder(tmp_path_factory, ngspice):
    return ngspice("rawfile_rc.sp", tmp_path_factory.mktemp("rawfile_rc"))


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_transient(rc_folder, kind):
    plot, = rawfile.read(rc_folder / f"rc_tran_{kind}.raw")
    assert plot.name == "Transient Analysis" and not plot.is_complex
    assert plot.names == ["time", "v(in)", "v(out)", "i(v1)"]
    time, out = plot["time"], plot["v(out)"]
    assert time[0] == 0 and time[-1] == pytest.approx(10e-9)
    # step at 1 ns through 1 ns of RC
    after = time > 1.5e-9
    expected = 1 - np.exp(-(time[after] - 1.005e-9) / (RESISTANCE * CAPACITANCE))
    assert np.max(np.abs(out[after] - expected)) < 5e-3
    # source current leaves its positive node
    assert np.all(plot["i(v1)"][after] < 0)


def test_ngspice_binary_matches_ascii(rc_folder):
    binary, = rawfile.read(rc_folder / "rc_tran_binary.raw")
    ascii, = rawfile.read(rc_folder / "rc_tran_ascii.raw")
    assert binary.points == ascii.points
    for name in binary.names:
        assert np.allclose(binary[name], ascii[name], rtol=1e-13, atol=1e-25)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_complex(rc_folder, kind):
    plot, = rawfile.read(rc_folder / f"rc_ac_{kind}.raw")
    assert plot.is_complex
    frequency = plot["frequency"]
    assert frequency.dtype == float and frequency[0] == pytest.approx(1e6)
    expected = 1 / (1 + 2j * np.pi * frequency * RESISTANCE * CAPACITANCE)
    assert np.allclose(plot["v(out)"], expected, rtol=1e-9)


def test_ngspice_two_plots(rc_folder):
    transient, ac = rawfile.read(rc_folder / "rc_two_plots.raw")
    assert (transient.name, ac.name) == ("Transient Analysis", "AC Analysis")
    single, = rawfile.read(rc_folder / "rc_ac_binary.raw")
    assert np.array_equal(ac["ac1.v(out)"], single["v(out)"])
    assert np.array_equal(ac["frequency"], single["frequency"])


# LOOKUP AND ROUND TRIP

@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, write_raw, binary):
    record = small_record()
    plot, = rawfile.read(write_raw(tmp_path / "small.raw", record, binary))
    for name, values in record.items():
        assert np.array_equal(plot[name], values)
    spectrum = small_spectrum()
    plot, = rawfile.read(write_raw(tmp_path / "spectrum.raw", spectrum, binary, "AC Analysis"))
    assert plot.is_complex
    assert np.array_equal(plot["frequency"], spectrum["frequency"])
    assert np.array_equal(plot["v(out)"], spectrum["v(out)"])


def test_lookup(tmp_path, write_raw):
    record = {"time": [0.0, 1.0], "v(xdut.holdp)": [1.0, 2.0], "i(vdd)": [3.0, 4.0]}
    plot, = rawfile.read(write_raw(tmp_path / "lookup.raw", record))
    for name in ("v(xdut.holdp)", "xdut.holdp", "V(XDUT.HOLDP)", "XDUT.HoldP"):
        assert name in plot
        assert np.array_equal(plot[name], [1.0, 2.0])
    for name in ("i(vdd)", "I(VDD)", "vdd#branch"):
        assert np.array_equal(plot[name], [3.0, 4.0])
    assert "holdp" not in plot
    with pytest.raises(RawFileError, match=r"no vector v\(xdut.holdn\)"):
        plot["v(xdut.holdn)"]


def test_read_vectors_names_what_is_missing(tmp_path, write_raw):
    path = write_raw(tmp_path / "record.raw", small_record())
    time, out = rawfile.read_vectors(path, ["time", "out"])
    assert np.array_equal(out, small_record()["v(out)"])
    with pytest.raises(RawFileError, match=r"record.raw: no vector v\(hold\)"):
        rawfile.read_vectors(path, ["time", "v(hold)"])


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="nothing.raw: No such file"):
        rawfile.read(tmp_path / "nothing.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty.raw: file is empty"):
        rawfile.read(tmp_path / "empty.raw")


@pytest.mark.parametrize("binary", [True, False])
def test_every_truncation_fails(tmp_path, raw_content, binary):
    content = raw_content(small_record(), binary)
    # an ascii file needs the newline after its last value and nothing more
    whole = len(content) if binary else len(content.rstrip()) + 1
    path = tmp_path / "cut.raw"
    for length in range(whole):
        path.write_bytes(content[:length])
        with pytest.raises(RawFileError, match="cut.raw: "):
            rawfile.read(path)
    path.write_bytes(content[:whole])
    assert rawfile.read(path)[0].points == 4


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_data_says_so(tmp_path, raw_content, binary):
    content = raw_content(small_record(), binary)
    path = tmp_path / "cut.raw"
    start = content.index(b"Binary:\n" if binary else b"Values:\n") + 8
    for length in (start, start + 8, start + 20, len(content.rstrip()) - 3, len(content.rstrip()) - 1):
        path.write_bytes(content[:length])
        with pytest.raises(RawFileError, match=r"\(truncated\)"):
            rawfile.read(path)


@pytest.fixture
def edited(raw_content):
    def edit(binary, old, new):
        content = raw_content(small_record(), binary)
        assert old in content
        return content.replace(old, new, 1)
    return edit


HEADER_FAULTS = [
    (b"No. Points: 4\n", b"", r"no 'No. Points:' line"),
    (b"No. Points: 4", b"No. Points: four", r"'No. Points: four' is not a whole number"),
    (b"No. Points: 4", b"No. Points: -4", r"'No. Points: -4' is not a whole number"),
    (b"No. Variables: 3\n", b"", r"no 'No. Variables:' line"),
    (b"No. Variables: 3", b"No. Variables: 3.0", r"'No. Variables: 3.0' is not a whole number"),
    (b"No. Variables: 3", b"No. Variables: 4", r"lists 3 variables where 'No. Variables:' gives 4"),
    (b"No. Variables: 3", b"No. Variables: 2", r"lists more variables than 'No. Variables:' gives"),
    (b"\t1\tv(out)\tvoltage\n", b"", r"garbled variable line"),
    (b"\t1\tv(out)", b"\t7\tv(out)", r"garbled variable line"),
    (b"Flags: real", b"Flags: rea1", r"names neither real nor complex"),
    (b"Plotname:", b"Plotname", r"garbled header line"),
    (b"Variables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\n\t2\ti(v1)\tcurrent\n", b"",
     r"no 'Variables:' list"),
]


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("old, new, message", HEADER_FAULTS)
def test_garbled_header(tmp_path, edited, binary, old, new, message):
    path = tmp_path / "garbled.raw"
    path.write_bytes(edited(binary, old, new))
    with pytest.raises(RawFileError, match="garbled.raw: .*" + message):
        rawfile.read(path)


@pytest.mark.parametrize("binary", [True, False])
def test_more_data_than_promised(tmp_path, edited, binary):
    path = tmp_path / "long.raw"
    path.write_bytes(edited(binary, b"No. Points: 4", b"No. Points: 3"))
    with pytest.raises(RawFileError, match="long.raw: .* start no plot"):
        rawfile.read(path)


@pytest.mark.parametrize("binary", [True, False])
def test_fewer_data_than_promised(tmp_path, edited, binary):
    path = tmp_path / "short.raw"
    path.write_bytes(edited(binary, b"No. Points: 4", b"No. Points: 5"))
    with pytest.raises(RawFileError, match=r"short.raw: .*\(truncated\)"):
        rawfile.read(path)


@pytest.mark.parametrize("old, new, message", [
    (b"\t5.000000000000000e-01\n", b"\t5.00000000000?000e-01\n", r"value b'5.00000000000\?000e-01' of point 1"),
    (b"\t5.000000000000000e-01\n", b"\tnot-a-number\n", r"value b'not-a-number' of point 1"),
    (b" 2\t", b" 9\t", r"point 2 of plot 'Transient Analysis' is numbered b'9'"),
    (b"\t5.000000000000000e-01\n", b"\t5.000000000000000e-01\t1.0\n", r"point 2 .* is numbered b'-1.0"),
])
def test_garbled_ascii_data(tmp_path, edited, old, new, message):
    path = tmp_path / "garbled.raw"
    path.write_bytes(edited(False, old, new))
    with pytest.raises(RawFileError, match="garbled.raw: " + message):
        rawfile.read(path)


def test_garbled_complex_ascii_value(tmp_path, raw_content):
    content = raw_content(small_spectrum(), binary=False, plotname="AC Analysis")
    line = content.splitlines()[-2]
    path = tmp_path / "garbled.raw"
    path.write_bytes(content.replace(line, line.split(b",")[0]))
    with pytest.raises(RawFileError, match="garbled.raw: value .* of point 2 .* is not a number"):
        rawfile.read(path)


def test_random_bytes(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(np.random.default_rng(1).bytes(4000))
    with pytest.raises(RawFileError, match="noise.raw: "):
        rawfile.read(path)
