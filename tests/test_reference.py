"""Adder reference and block operations tests"""

import itertools
import re
import subprocess

import pytest

from fileadder import ROOT, block
from fileadder import reference as ref

CASES = ROOT / "tests" / "cases"
MODELS = sorted((ROOT / "verilog").glob("*.v"))
COVERED = ("C1", "C2", "C3", "GOUT", "COUT")
EVERY_CASE = list(itertools.product(range(16), range(16), (0, 1)))


@pytest.fixture(scope="module")
def steps():
    print(f"reading {ref.OPERATIONS.relative_to(ROOT)}")
    return ref.read_operations()


@pytest.fixture(scope="module")
def reads(steps):
    return ref.expected_reads(steps)


def compared(values):
    """S, COUT, GOUT and POUT out of the signals of fileadder.block.evaluate."""
    total = sum(values[f"S{bit}"] << bit for bit in range(ref.BITS))
    return {"S": total, "COUT": values["COUT"], "GOUT": values["GOUT"], "POUT": values["POUT"]}


def mismatches(equations=None):
    return [(a, b, carry) for a, b, carry in EVERY_CASE
            if compared(block.evaluate(a, b, carry, equations=equations)) != ref.reference(a, b, carry)]


def line_of(read):
    return int(read.where.rpartition(":")[2])


def describe(read):
    return f"line {line_of(read)}, a={read.a:04b} b={read.b:04b} CIN={read.carry}"


# Reference model
def ripple(a, b, carry):
    """Bit by bit through full adders."""
    total = 0
    for bit in range(ref.BITS):
        left, right = a >> bit & 1, b >> bit & 1
        total |= (left ^ right ^ carry) << bit
        carry = left & right | carry & (left ^ right)
    return total, carry


def test_reference_is_integer_addition():
    print(f"comparing the reference with full adders over {len(EVERY_CASE)} cases")
    for a, b, carry in EVERY_CASE:
        expected = ref.reference(a, b, carry)
        assert (expected["S"], expected["COUT"]) == ripple(a, b, carry)
        assert expected["S"] + 16 * expected["COUT"] == a + b + carry
        assert expected["GOUT"] == ripple(a, b, 0)[1]
        assert expected["POUT"] == all((a | b) >> bit & 1 for bit in range(ref.BITS))


def test_equations_give_the_reference():
    print(f"comparing fileadder.block.evaluate with the reference over {len(EVERY_CASE)} cases")
    assert mismatches() == []


@pytest.mark.parametrize("name, term", [(name, term) for name, terms in block.EQUATIONS.items() for term in terms])
def test_dropped_term_is_caught(name, term):
    equations = dict(block.EQUATIONS, **{name: tuple(other for other in block.EQUATIONS[name] if other != term)})
    found = mismatches(equations)
    print(f"{name} without {' '.join(term)}: {len(found)} of {len(EVERY_CASE)} cases differ")
    assert found


# Coverage
def expand(term, equations):
    """Products of G, P and C0 that a term of nested signals stands for."""
    products = [()]
    for literal in term:
        if literal in equations:
            choices = [product for inner in equations[literal] for product in expand(inner, equations)]
        else:
            choices = [(literal,)]
        products = [product + choice for product in products for choice in choices]
    return [tuple(sorted(set(product))) for product in products]


def products_to_cover():
    """(label, equation, term, equations) for every product term, with COUT also flattened."""
    equations = block.EQUATIONS
    nested = [(f"{name}: {' '.join(term)}", name, term, equations) for name in COVERED for term in equations[name]]
    flat = tuple(product for term in equations["COUT"] for product in expand(term, equations))
    expanded = dict(equations, COUT=flat)
    return nested + [(f"COUT: {' '.join(term)} (expanded)", "COUT", term, expanded) for term in flat]


def decides(read, name, term, equations):
    """True when term is the only true term of its equation and dropping it changes a compared output."""
    values = block.evaluate(read.a, read.b, read.carry, equations=equations)
    others = tuple(other for other in equations[name] if other != term)
    if not all(values[literal] for literal in term):
        return False
    if any(all(values[literal] for literal in other) for other in others):
        return False
    dropped = block.evaluate(read.a, read.b, read.carry, equations=dict(equations, **{name: others}))
    return compared(dropped) != compared(values)


def uncovered(reads):
    missing = []
    for label, name, term, equations in products_to_cover():
        first = next((read for read in reads if decides(read, name, term, equations)), None)
        if first is None:
            missing.append(label)
        print(f"  {label:<34} {describe(first) if first else 'not covered'}")
    return missing


def test_every_term_decides_alone(reads):
    print(f"{len(reads)} reads")
    assert len(reads) >= 32
    assert uncovered(reads) == []


def test_four_words_written_once_miss_a_term(steps):
    # The reads before the first rewrite stand for a sequence that writes its words once
    rewrite = next(index for index, step in enumerate(steps) if step.write and index and not steps[index - 1].write)
    first_group = ref.expected_reads(steps[:rewrite])
    print(f"{len(first_group)} reads before the rewrite at {steps[rewrite].where}")
    assert uncovered(first_group)


def test_longest_carry_chain_is_read(reads):
    chains = [read for read in reads if read.carry and read.a ^ read.b == 15]
    print("carry from CIN through every bit:", "; ".join(describe(read) for read in chains) or "none")
    assert chains
    assert all(read.expected["COUT"] and not read.expected["GOUT"] for read in chains)


def test_every_latch_is_read_at_both_values(reads):
    seen = {(word, bit): set() for word in range(ref.WORDS) for bit in range(ref.BITS)}
    for read in reads:
        for word, value in ((read.word_a, read.a), (read.word_b, read.b)):
            for bit in range(ref.BITS):
                seen[word, bit].add(value >> bit & 1)
    print("latches read at one value only:", [latch for latch, values in seen.items() if values != {0, 1}])
    assert all(values == {0, 1} for values in seen.values())


def test_ports_read_the_same_and_different_words(reads):
    same = sum(read.word_a == read.word_b for read in reads)
    print(f"{same} reads of one word on both ports, {len(reads) - same} of two words")
    assert 0 < same < len(reads)


# Operations file
def test_committed_operations_are_accepted(steps, reads):
    writes = sum(step.write for step in steps)
    print(f"{len(steps)} steps, {writes} writes and {len(reads)} reads")
    assert writes + len(reads) == len(steps)


@pytest.mark.parametrize("case, message", [
    ("operations_two_rwla.txt", ":4: RWLA=0101 selects 2 words"),
    ("operations_no_rwlb.txt", ":3: RWLB=0000 selects 0 words"),
    ("operations_two_wwl.txt", ":2: WWL=0011 writes 2 words"),
    ("operations_garbled.txt", ":3: 'RWLB' is not NAME=BITS"),
    ("operations_missing_cin.txt", ":3: CIN missing"),
    ("operations_unwritten.txt", ":4: RWLB reads word 2, which was never written"),
])
def test_planted_step_is_refused(case, message):
    print(f"{case}: expecting {message}")
    with pytest.raises(ref.OperationsError, match=re.escape(f"{CASES / case}{message}")):
        ref.expected_reads(ref.read_operations(CASES / case))


def test_command_refuses_a_planted_file(capsys):
    case = CASES / "operations_two_wwl.txt"
    print(f"python3 -m fileadder.reference {case.name}: expecting exit status 1")
    assert ref.main([str(case)]) == 1
    assert f"{case}:2: WWL=0011" in capsys.readouterr().err


def test_missing_file_is_refused(tmp_path):
    print("reading a file that does not exist")
    with pytest.raises(ref.OperationsError, match="cannot read"):
        ref.read_operations(tmp_path / "operations.txt")


def test_file_without_steps_is_refused(tmp_path):
    path = tmp_path / "operations.txt"
    path.write_text("# rf4x4_cla4 operations\n\n")
    print("reading a file of comments only")
    with pytest.raises(ref.OperationsError, match="no steps"):
        ref.read_operations(path)


# Simulation of the block's Verilog
PRECHARGED = ("1111", "1", "1", "0")


def write_testbench(steps, dynamic=False):
    """Static mode holds CLK high and CLKB low. Dynamic mode precharges while the inputs of each step are set,
    then evaluates each read."""
    lines = ["`timescale 1ns / 1ps", "module testbench;", "  reg [3:0] WBL, WWL, RWLA, RWLB;", "  reg CIN, CLK, CLKB;",
             "  wire [3:0] S;", "  wire COUT, GOUT, POUT;",
             "  rf4x4_cla4 block (.WBL(WBL), .WWL(WWL), .WWLB(~WWL), .RWLA(RWLA), .RWLAB(~RWLA),",
             "    .RWLB(RWLB), .RWLBB(~RWLB), .CIN(CIN), .CLK(CLK), .CLKB(CLKB),",
             "    .S(S), .COUT(COUT), .GOUT(GOUT), .POUT(POUT));",
             "  initial begin", "    WWL = 4'b0000; CLK = 1'b1; CLKB = 1'b0;"]
    for step in steps:
        line = step.where.rpartition(":")[2]
        if dynamic:
            lines.append("    CLK = 1'b0; CLKB = 1'b1;")
        # Change data and read wordlines only while every write wordline is low, to avoid a race with the closing latch
        lines.append(f"    WBL = 4'b{step.WBL:04b}; RWLA = 4'b{step.RWLA:04b}; RWLB = 4'b{step.RWLB:04b};"
                     f" CIN = 1'b{step.CIN}; #1;")
        if step.write:
            lines.append(f"    WWL = 4'b{step.WWL:04b}; #1; WWL = 4'b0000; #1;")
            continue
        if dynamic:
            lines.append(f'    $display("precharge {line} %b %b %b %b", S, COUT, GOUT, POUT); CLK = 1\'b1; CLKB = 1\'b0;')
        lines.append(f'    #1 $display("read {line} %b %b %b %b", S, COUT, GOUT, POUT);')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(folder, steps, dynamic=False):
    """What the testbench printed, from iverilog and the cells' models."""
    block.build("rf4x4_cla4", folder, liberty_path=ROOT / "lib" / "fileadder_typ_1p20V_25C.lib")
    bench = folder / "testbench.v"
    bench.write_text(write_testbench(steps, dynamic))

    print(f"compiling {bench} with {len(MODELS)} cell models, {'dynamic' if dynamic else 'static'} mode")
    assert MODELS, "no cell models in verilog/"
    command = ["iverilog", "-g2005", "-o", str(folder / "testbench.vvp"), str(bench),
               str(folder / "block" / "rf4x4_cla4.v"), *map(str, MODELS)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0 and "error" not in compiled.stderr.lower(), compiled.stdout + compiled.stderr

    print("running vvp")
    run = subprocess.run(["vvp", "-n", str(folder / "testbench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0 and "error" not in run.stderr.lower(), run.stdout + run.stderr
    return run.stdout


def printed(output, kind="read"):
    """S, COUT, GOUT and POUT by line of the operations file."""
    return {int(found[1]): found.group(2, 3, 4, 5)
            for found in re.finditer(rf"^{kind} (\d+) (\S+) (\S+) (\S+) (\S+)$", output, re.M)}


def compare(reads, results):
    wrong = []
    for read in reads:
        expected = read.expected
        wanted = (f"{expected['S']:04b}", str(expected["COUT"]), str(expected["GOUT"]), str(expected["POUT"]))
        got = results.get(line_of(read))
        if got != wanted:
            wrong.append(f"{describe(read)}: S COUT GOUT POUT {' '.join(got or ['none'])}, expected {' '.join(wanted)}")
    return wrong


def test_static_simulation_gives_the_reference(tmp_path, reads, steps):
    results = printed(simulate(tmp_path, steps))
    wrong = compare(reads, results)
    print(f"{len(reads)} reads compared, {len(wrong)} mismatches", *wrong, sep="\n  ")
    assert len(results) == len(reads)
    assert wrong == []


def test_dynamic_simulation_gives_the_reference(tmp_path, reads, steps):
    output = simulate(tmp_path, steps, dynamic=True)
    results, precharged = printed(output), printed(output, "precharge")
    wrong = compare(reads, results)
    print(f"{len(reads)} reads compared, {len(wrong)} mismatches", *wrong, sep="\n  ")
    assert len(results) == len(reads)
    assert wrong == []

    # S, COUT and GOUT come from NAND2-A gates and POUT from an INV-B, so x here would be a contention
    missed = {line: levels for line, levels in precharged.items() if levels != PRECHARGED}
    print(f"{len(precharged)} precharge phases, {len(missed)} off their levels", *missed.items(), sep="\n  ")
    assert len(precharged) == len(reads)
    assert missed == {}


def buildable(name, term):
    # The generator makes no buffer, so an equation left with one single-literal term can't be built
    rest = [other for other in block.EQUATIONS[name] if other != term]
    return len(rest) > 1 or len(rest[0]) > 1


@pytest.mark.parametrize("name, term", [(name, term) for name in COVERED for term in block.EQUATIONS[name]
                                        if buildable(name, term)])
def test_simulation_catches_a_dropped_term(tmp_path, monkeypatch, reads, steps, name, term):
    monkeypatch.setattr(block, "EQUATIONS", dict(block.EQUATIONS, **{
        name: tuple(other for other in block.EQUATIONS[name] if other != term)}))
    print(f"generating the block with {name} missing {' '.join(term)}")
    wrong = compare(reads, printed(simulate(tmp_path, steps)))
    print(f"{len(reads)} reads compared, {len(wrong)} mismatches")
    assert wrong


# Signoff entry of the block
def test_entry_lists_the_model_of_every_cell_used(tmp_path):
    block.build("rf4x4_cla4", tmp_path, liberty_path=ROOT / "lib" / "fileadder_typ_1p20V_25C.lib")
    cells = ref.used_cells(tmp_path / "block" / "rf4x4_cla4.v")
    print("cells:", cells)
    assert sorted(cells) == sorted(["fa_latch_1", "fa_rbldrv_1", "fa_dml_nand2_af_1", "fa_dml_nand2_af_2",
                                    "fa_dml_inv_bu_1", "fa_dml_inv_bu_2", "fa_antenna_1"])
    entry = ref.signoff_entry(ref.read_operations(), "operations", cells)
    for cell in cells:
        assert f'"build/verilog/{cell}.v"' in entry


def test_entry_needs_the_block_verilog(tmp_path):
    with pytest.raises(ref.OperationsError, match="no block Verilog"):
        ref.used_cells(tmp_path / "absent.v")
    path = tmp_path / "empty.v"
    path.write_text("module empty ();\nendmodule\n")
    with pytest.raises(ref.OperationsError, match="no instance of a library cell"):
        ref.used_cells(path)
