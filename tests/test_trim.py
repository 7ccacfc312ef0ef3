import math

import pytest

from viecol.trim import (FrequencyReading, SwingReadings, TrimError, amplitude_code, band_code, band_code_by_search,
                         band_code_from_reading, trim_part)

# swing readings, mVpp at codes 0 to 7
KNEE = [212.0, 305.0, 431.0, 562.0, 641.0, 668.0, 675.0, 679.0]
NO_KNEE = [100.0, 200.0, 300.0, 400.0, 500.0, 600.0, 700.0, 800.0]

# band readings, GHz at mid tuning, falling with code
FALLING = {code: 5.70 - 0.09 * code for code in range(16)}
RISING = {code: 4.35 + 0.09 * code for code in range(16)}


def db_below(reference, db):
    return reference * 10 ** (-db / 20)


# amplitude

def test_knee_picks_first_code_within_1_db():
    # 1 dB below 679 is 605.2, so code 4 (641) is kept and code 3 (562) is not
    assert amplitude_code(list(enumerate(KNEE))) == 4
    assert amplitude_code(dict(enumerate(KNEE))) == 4


def test_no_knee_picks_largest():
    assert amplitude_code(list(enumerate(NO_KNEE))) == 7


def test_largest_first_or_last():
    assert amplitude_code(list(enumerate(NO_KNEE))) == 7
    assert amplitude_code(list(enumerate(reversed(NO_KNEE)))) == 0


@pytest.mark.parametrize("db, code", [(0.99, 6), (1.01, 7), (1.5, 7)])
def test_window_is_1_db_in_voltage(db, code):
    # at 1.5 dB the swing is 0.75 dB down in power, which must not count
    readings = [100.0, 200.0, 300.0, 400.0, 500.0, 600.0, db_below(700.0, db), 700.0]
    assert amplitude_code(list(enumerate(readings))) == code


def test_dead_code_stops_the_trim():
    readings = [0.0, 0.0, 0.0, 655.0, 670.0, 675.0, 677.0, 678.0]
    with pytest.raises(TrimError, match=r"codes \[0, 1, 2\] do not oscillate"):
        amplitude_code(list(enumerate(readings)))


@pytest.mark.parametrize(
    "readings, reason",
    [
        (list(enumerate(KNEE[:7])), "7 swing readings"),
        (list(enumerate(KNEE + [680.0])), "9 swing readings"),
        ([(0, 212.0), (1, 305.0), (1, 431.0)] + list(enumerate(KNEE))[3:], "repeat"),
        ([(1, 305.0), (0, 212.0)] + list(enumerate(KNEE))[2:], "in order"),
        ([(float(code), swing) for code, swing in enumerate(KNEE)], "not all integers"),
        (list(enumerate(KNEE[:5] + [-668.0] + KNEE[6:])), "negative"),
        (list(enumerate(KNEE[:5] + [math.nan] + KNEE[6:])), "not finite"),
        (list(enumerate(KNEE[:5] + ["abc"] + KNEE[6:])), "not a number"),
        (list(enumerate([swing / 1000 for swing in KNEE])), "volts"),
        (list(enumerate([swing * 1000 for swing in KNEE])), "not mVpp"),
        (list(enumerate([0.0] * 8)), "no amplitude code oscillates"),
    ],
)
def test_bad_swing_readings_fail(readings, reason):
    with pytest.raises(TrimError, match=reason):
        amplitude_code(readings)


# band by search

def test_search_nearest_code_either_direction():
    # falling: code 6 is 5.16 GHz, code 7 is 5.07 GHz
    assert band_code_by_search(FALLING) == 6
    # rising: code 9 is 5.16 GHz, code 8 is 5.07 GHz
    assert band_code_by_search(RISING) == 9


@pytest.mark.parametrize("target, code", [(5.12, 6), (5.11, 7), (4.00, 15), (6.00, 0)])
def test_search_target_between_codes(target, code):
    assert band_code_by_search(FALLING, target) == code


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda readings: readings.pop(15), "exactly 0 to 15"),
        (lambda readings: readings.update({16: 4.0}), "exactly 0 to 15"),
        (lambda readings: readings.update({3: math.nan}), "not finite"),
        (lambda readings: readings.update({3: 5.43e9}), "not a frequency in GHz"),
        (lambda readings: readings.update({3: 5430.0}), "not a frequency in GHz"),
        (lambda readings: readings.update({3: 0.0}), "not a frequency in GHz"),
    ],
)
def test_bad_band_readings_fail(change, reason):
    readings = dict(FALLING)
    change(readings)
    with pytest.raises(TrimError, match=reason):
        band_code_by_search(readings)


def test_search_target_in_mhz_fails():
    with pytest.raises(TrimError, match="target"):
        band_code_by_search(FALLING, 5150.0)


# band from one reading

def ratio_model(code, reference_ghz):
    return reference_ghz * FALLING[code] / FALLING[8]


@pytest.mark.parametrize("reading, code", [(5.00, 6), (5.05, 7)])
def test_reading_moves_the_code(reading, code):
    # at 5.00 GHz code 6 predicts 5.181 and code 7 5.090; at 5.05 code 7 predicts 5.141
    assert band_code_from_reading(reading, ratio_model) == code


@pytest.mark.parametrize(
    "reading, model, reason",
    [
        (5.0e9, ratio_model, "band 8 reading"),
        (5.0, lambda code, reference: ratio_model(code, reference) * 1e9, "not a frequency in GHz"),
        (5.0, lambda code, reference: math.nan, "not finite"),
        (5.0, lambda code, reference: ratio_model(code, reference) * 1.02, "against a reading"),
    ],
)
def test_bad_reading_or_model_fails(reading, model, reason):
    with pytest.raises(TrimError, match=reason):
        band_code_from_reading(reading, model)


def test_reading_ratio_enters_the_model_check():
    # the model is right at the running code, but band 8 reads 2 % higher at the reading's code
    assert band_code_from_reading(5.0, ratio_model, reading_ratio=1.0) == band_code_from_reading(5.0, ratio_model)
    with pytest.raises(TrimError, match="against a reading"):
        band_code_from_reading(5.0, ratio_model, reading_ratio=1.02)
    with pytest.raises(TrimError, match="not finite"):
        band_code_from_reading(5.0, ratio_model, reading_ratio=math.nan)


# band from one reading and the fixed table

def test_band_code_scales_the_table_to_the_reading():
    # the table reads 4.98 GHz at band 8; a part reading 5.00 GHz scales every code by 1.004,
    # so code 6 predicts 5.70 - 0.54 = 5.16 x 1.004 = 5.181 and code 7 5.090, both against 5.15
    table = {code: FALLING[code] for code in range(16)}
    assert band_code(5.00, table) == 6
    # a slow part reading 10 % low moves up to the codes of less capacitance
    assert band_code(4.482, table) == 0


def test_band_code_uses_the_committed_table():
    # a part that reads the table's band 8 reading runs at the table's frequencies
    from viecol.band_table import MODEL_GHZ, READING_GHZ
    assert band_code(READING_GHZ) == band_code_by_search(MODEL_GHZ)


def test_band_code_scales_by_the_reading_at_its_own_amplitude_code():
    # band 8 reads 1 % higher at the reading's code than at the running one, so a part reading
    # 5.05 GHz runs band 8 at 5.00 GHz and the table's other codes scale with it
    table = {code: FALLING[code] for code in range(16)}
    reading = table[8] * 1.01
    assert band_code(5.05, table, reading_ghz=reading) == band_code(5.00, table)
    assert band_code(5.05, table, reading_ghz=reading) != band_code(5.05, table)


@pytest.mark.parametrize("table, reason", [
    ({code: FALLING[code] for code in range(15)}, "exactly 0 to 15"),
    ({code: (math.nan if code == 3 else FALLING[code]) for code in range(16)}, "not finite"),
    ({code: FALLING[code] * 1e9 for code in range(16)}, "not a frequency in GHz"),
])
def test_garbled_band_table_fails(table, reason):
    with pytest.raises(TrimError, match=reason):
        band_code(5.0, table)


def test_band_reading_in_hz_fails():
    with pytest.raises(TrimError, match="band 8 reading"):
        band_code(5.0e9, dict(FALLING))


# whole trim, frequency first

# With the FALLING table, code 6 predicts nearest 5.15 GHz up to a band 8 reading of 5.0141 GHz and code 7 above it.
READS_BAND_6 = 5.013
READS_BAND_7 = 5.016


class FakeTester:
    """Fake tester on a part with a band 8 frequency and a swing sweep per band code."""

    def __init__(self, reference_ghz, swings_by_band):
        self.reference_ghz = reference_ghz
        self.swings_by_band = swings_by_band
        self.calls = []

    def frequency(self, band, amplitude):
        self.calls.append(("frequency", band, amplitude))
        return FrequencyReading(band, amplitude, self.reference_ghz)

    def swings(self, band):
        self.calls.append(("swings", band))
        return SwingReadings(band, list(enumerate(self.swings_by_band[band])))

    def trim(self):
        return trim_part(self.frequency, self.swings, dict(FALLING))


def test_trim_reads_band_8_first_then_swings_at_picked_band():
    tester = FakeTester(READS_BAND_6, {6: NO_KNEE, 8: KNEE})
    found = tester.trim()
    assert tester.calls == [("frequency", 8, 4), ("swings", 6)]
    assert (found.band, found.amplitude, found.reference_ghz) == (6, 7, READS_BAND_6)
    assert list(found.swings) == list(enumerate(NO_KNEE))


@pytest.mark.parametrize("band_6, band_7", [(KNEE, NO_KNEE), (NO_KNEE, KNEE)])
@pytest.mark.parametrize("reference, band", [(READS_BAND_6, 6), (READS_BAND_7, 7)])
def test_amplitude_code_follows_the_picked_band(band_6, band_7, reference, band):
    sweeps = {6: band_6, 7: band_7}
    tester = FakeTester(reference, sweeps)
    found = tester.trim()
    assert tester.calls == [("frequency", 8, 4), ("swings", band)]
    assert (found.band, found.amplitude) == (band, 4 if sweeps[band] is KNEE else 7)


@pytest.mark.parametrize("db, code", [(0.99, 6), (1.01, 7)])
def test_window_edge_at_picked_band(db, code):
    # band 8 would pick code 4 whatever the edge
    edge = [100.0, 200.0, 300.0, 400.0, 500.0, 600.0, db_below(700.0, db), 700.0]
    found = FakeTester(READS_BAND_7, {7: edge, 8: KNEE}).trim()
    assert (found.band, found.amplitude) == (7, code)


def test_tester_that_sweeps_band_8_is_refused():
    # the order of the old trim: swings at band 8 whatever band the frequency gives
    class AmplitudeFirst(FakeTester):
        def swings(self, band):
            self.calls.append(("swings", band))
            return SwingReadings(8, list(enumerate(KNEE)))

    tester = AmplitudeFirst(READS_BAND_6, {})
    with pytest.raises(TrimError, match="swings read at band 8, but the band trim picked band 6"):
        tester.trim()


@pytest.mark.parametrize("taken, reason", [
    (FrequencyReading(8, 7, 5.0), "read at band 8 and amplitude code 7"),
    (FrequencyReading(6, 4, 5.0), "read at band 6 and amplitude code 4"),
    (FrequencyReading(8.0, 4, 5.0), "read at band 8.0"),
    (FrequencyReading(8, 4, 5.0e9), "band 8 reading"),
    (FrequencyReading(8, 4, math.nan), "not finite"),
    (5.0, "does not name the codes"),
])
def test_bad_frequency_reading_stops_before_any_swing(taken, reason):
    tester = FakeTester(READS_BAND_6, {6: KNEE})
    tester.frequency = lambda band, amplitude: tester.calls.append(("frequency", band, amplitude)) or taken
    with pytest.raises(TrimError, match=reason):
        tester.trim()
    assert tester.calls == [("frequency", 8, 4)]


@pytest.mark.parametrize("taken, reason", [
    (SwingReadings(7, list(enumerate(KNEE))), "read at band 7"),
    (SwingReadings(6.0, list(enumerate(KNEE))), r"read at band 6\.0"),
    (list(enumerate(KNEE)), "does not name the band code"),
    (SwingReadings(6, [(1, 305.0), (0, 212.0)] + list(enumerate(KNEE))[2:]), "in order"),
    (SwingReadings(6, list(enumerate(KNEE[:7]))), "7 swing readings"),
    (SwingReadings(6, list(enumerate([swing / 1000 for swing in KNEE]))), "volts"),
    (SwingReadings(6, list(enumerate([0.0] + KNEE[1:]))), r"codes \[0\] do not oscillate"),
])
def test_bad_swing_sweep_is_refused(taken, reason):
    tester = FakeTester(READS_BAND_6, {})
    tester.swings = lambda band: tester.calls.append(("swings", band)) or taken
    with pytest.raises(TrimError, match=reason):
        tester.trim()
    assert tester.calls == [("frequency", 8, 4), ("swings", 6)]
