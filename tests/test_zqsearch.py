import pytest

from sst_tx import zqsearch

VDD = 1_200_000


def write_table(path, pu_balance, pd_balance, lsb=0.02, comment="# test table, tt, written by the test\n"):
    """A replica table whose legs reach 200 ohm (a quarter of vdd across them) at the balance codes."""
    lines = [comment, f"{VDD} {VDD * 3 // 4} {VDD // 4}\n"]
    for code in range(64):
        pull_up = 200.0 * (1 + lsb) ** (pu_balance - code)
        pull_down = 200.0 * (1 + lsb) ** (pd_balance - code)
        lines.append(f"{code} {round(VDD * 600 / (600 + pull_up))} {round(VDD * pull_down / (600 + pull_down))}\n")
    path.write_text("".join(lines))
    return path


@pytest.mark.parametrize("pu_balance, pd_balance", [(20.3, 41.6), (41.6, 20.3)])
@pytest.mark.parametrize("offset_mv", [0.0, 8.0, -8.0])
def test_codes_near_balance(tmp_path, pu_balance, pd_balance, offset_mv):
    table = write_table(tmp_path / "table.txt", pu_balance, pd_balance)
    codes = zqsearch.find_codes(table, tmp_path / "run", offset_mv)
    assert codes["fail"] == 0
    assert codes["offset_mv"] == offset_mv
    assert abs(codes["balance_pu"] - pu_balance) < 0.02
    assert abs(codes["balance_pd"] - pd_balance) < 0.02
    assert abs(codes["pu"] - pu_balance) <= 1
    assert abs(codes["pd"] - pd_balance) <= 1


def test_offset_of_either_sign_cancels(tmp_path):
    # 12 mV is nearly three LSB here, so a search on one polarity alone would miss by two
    table = write_table(tmp_path / "table.txt", 30.5, 30.5)
    found = [zqsearch.find_codes(table, tmp_path / f"run{index}", offset)
             for index, offset in enumerate((12.0, -12.0))]
    for codes in found:
        assert abs(codes["pu"] - 30.5) <= 1 and abs(codes["pd"] - 30.5) <= 1


@pytest.mark.parametrize("pu_balance, pd_balance", [(70.0, 30.0), (30.0, -8.0)])
def test_balance_outside_range_fails(tmp_path, pu_balance, pd_balance):
    table = write_table(tmp_path / "table.txt", pu_balance, pd_balance)
    assert zqsearch.find_codes(table, tmp_path / "run")["fail"] == 1


def test_missing_table(tmp_path):
    with pytest.raises(zqsearch.TableError):
        zqsearch.find_codes(tmp_path / "none.txt", tmp_path / "run")


@pytest.mark.parametrize("damage", ["drop_code", "word", "levels", "order", "swap_taps"])
def test_garbled_table(tmp_path, damage):
    table = write_table(tmp_path / "table.txt", 30.0, 30.0)
    lines = table.read_text().splitlines(keepends=True)
    if damage == "drop_code":
        del lines[40]
    elif damage == "word":
        lines[20] = "18 887000 mV\n"
    elif damage == "levels":
        lines[1] = f"{VDD} {VDD * 3 // 4}\n"
    elif damage == "order":
        lines[10], lines[11] = lines[11], lines[10]
    else:
        lines[1] = f"{VDD} {VDD // 4} {VDD * 3 // 4}\n"
    table.write_text("".join(lines))
    with pytest.raises(zqsearch.TableError):
        zqsearch.find_codes(table, tmp_path / "run")


def test_unfinished_run_raises(tmp_path, monkeypatch):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module zqsearch_tb; initial $finish; endmodule\n")
    monkeypatch.setattr(zqsearch, "SOURCES", [silent])
    table = write_table(tmp_path / "table.txt", 30.0, 30.0)
    with pytest.raises(zqsearch.SearchError):
        zqsearch.find_codes(table, tmp_path / "run")
