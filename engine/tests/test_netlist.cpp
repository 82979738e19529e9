#include <doctest/doctest.h>

#include "support.hpp"

using namespace agmat;

namespace {

// The library's base width and gate length, with a Wp/Wn ratio and a stack factor
Sizing library_sizing(double ratio = 1, double stack = 1) {
    Sizing s;
    s.base_width = 740;
    s.length = 130;
    s.ratio = ratio;
    s.stack = stack;
    return s;
}

}  // namespace

TEST_CASE("garbled netlists fail with the file, line and fault") {
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/garbled.spice"), doctest::Contains("garbled.spice:3: a MOS device needs"),
                         std::runtime_error);
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/no_ends.spice"), doctest::Contains("has no .ends"), std::runtime_error);
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/bad_width.spice"), doctest::Contains("base units"), std::runtime_error);
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/no_vdd.spice"), doctest::Contains("has no port VDD"), std::runtime_error);
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/missing.spice"), doctest::Contains("can't read"), std::runtime_error);
    CHECK_THROWS_WITH_AS(parse_topology("", "empty.spice"), doctest::Contains("no .subckt"), std::runtime_error);
}

TEST_CASE("an unknown device names itself") {
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/unknown_device.spice"),
                         doctest::Contains("unknown_device.spice:3: unknown device 'sg13_hv_nmos'"), std::runtime_error);
}

TEST_CASE("a netlist holds one cell") {
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/two_cells.spice"),
                         doctest::Contains("two_cells.spice:6: a second .subckt (TWO_B)"), std::runtime_error);
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/no_subckt.spice"), doctest::Contains("no_subckt.spice: no .subckt found"),
                         std::runtime_error);
}

TEST_CASE("netlists in the PDK's format are refused with the line at fault") {
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/kit_resistor.spice"), doctest::Contains("kit_resistor.spice:5: 'R0' is a resistor"),
                         std::runtime_error);
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/kit_unread_parameter.spice"),
                         doctest::Contains("kit_unread_parameter.spice:3: unknown parameter 'ad'"), std::runtime_error);
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/kit_garbled_number.spice"),
                         doctest::Contains("kit_garbled_number.spice:4: w='1.1.2u' is not a number in SI units"), std::runtime_error);
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/kit_mixed.spice"), doctest::Contains("kit_mixed.spice:4: a topology gives all its devices in one format"),
                         std::runtime_error);

    // A gate length is judged against the sizing's, so the 0.15 um gate is refused when the cell is sized.
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    Sizing s = library_sizing();
    Topology longer = read_topology("tests/cases/engine/kit_long_gate.spice");
    CHECK_THROWS_WITH_AS(size_cell(longer, s, t, rules.grid()), doctest::Contains("kit_long_gate.spice:3: l of MN0 is 0.15 um"), std::runtime_error);
    s.length = 150;
    CHECK_THROWS_WITH_AS(size_cell(longer, s, t, rules.grid()), doctest::Contains("kit_long_gate.spice:4: l of MP0 is 0.13 um"), std::runtime_error);
}

TEST_CASE("widths in the PDK's format are relative sizes of the narrowest finger of each type") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    Sizing s = library_sizing(1.5);

    Topology inv4 = read_topology("tests/fixtures/KIT_INV_4.spice");
    REQUIRE(inv4.devices.size() == 2);
    CHECK(inv4.devices[0].fingers == 4);
    CHECK(inv4.devices[0].w == doctest::Approx(4));
    SizedCell sized = size_cell(inv4, s, t, rules.grid());
    REQUIRE(sized.transistors.size() == 8);  // ng = 4 gives four fingers of a quarter of w
    for (const auto& tr : sized.transistors) CHECK(tr.w == (tr.type == Row::N ? 740 : 1110));

    // m = 2 and ng = 2 both give two fingers; the PMOS unit is the 1.12 um finger.
    Topology xschem = read_topology("tests/cases/engine/kit_xschem.spice");
    SizedCell nand = size_cell(xschem, s, t, rules.grid());
    REQUIRE(nand.transistors.size() == 6);
    CHECK(nand.transistors[1].w == 740);
    CHECK(nand.transistors[2].name == "XM3_0");
    CHECK(nand.transistors[5].name == "XM4_1");
    CHECK(nand.transistors[5].w == 1110);
    CHECK(schematic_text(nand).find("\nXM4_1 Y B VDD VDD sg13_lv_pmos w=1.110u l=0.130u ng=1 m=1\n") != std::string::npos);

    // Drive and ratio set the widths as they do for a topology in base units.
    s.drive = 2;
    s.ratio = 2;
    SizedCell inv1 = size_cell(read_topology("tests/fixtures/KIT_INV_1.spice"), s, t, rules.grid());
    REQUIRE(inv1.transistors.size() == 4);  // 1.48 um of NMOS and 2.96 um of PMOS, two fingers each
    CHECK(inv1.transistors[0].w == 740);
    CHECK(inv1.transistors[3].w == 1480);
}

TEST_CASE("a netlist from which no gate can be drawn is refused with the net or row at fault") {
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/dangling.spice"),
                         doctest::Contains("dangling.spice:4: net Z has one terminal only (the drain of MP) and is not a port"), std::runtime_error);
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/no_pullup.spice"), doctest::Contains("output Y of NO_PULLUP has no path to VDD"),
                         std::runtime_error);
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/one_row.spice"), doctest::Contains("has no PMOS: its PMOS row is empty"),
                         std::runtime_error);
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/undriven.spice"), doctest::Contains("undriven.spice:3: net n1 reaches gates only"),
                         std::runtime_error);
    CHECK_THROWS_WITH_AS(read_topology("tests/cases/engine/unused_port.spice"), doctest::Contains("port B of UNUSED_PORT touches no device"),
                         std::runtime_error);

    // Cells with no devices at all keep their rails only.
    CHECK(read_topology("cells/FILL.spice").devices.empty());
}

TEST_CASE("port directions come from *.PININFO, and a wrong or missing one is refused with the line named") {
    const std::string given = "*.PININFO D:I EN:I A:I Y:O VDD:B VSS:B";
    auto with = [&](const std::string& lines) {
        std::string text = read_text("tests/cases/engine/pass_gate.spice");
        text.replace(text.find(given), given.size(), lines);
        return parse_topology(text, "pass_gate.spice");
    };

    // Several lines add up, and the keyword is read in either case.
    CHECK(with("*.pininfo D:I EN:I\n*.PININFO A:I Y:O VDD:B VSS:B").directions ==
          std::map<std::string, char>{{"D", 'I'}, {"EN", 'I'}, {"A", 'I'}, {"Y", 'O'}, {"VDD", 'B'}, {"VSS", 'B'}});
    CHECK(read_topology("tests/cases/engine/pass_gate_inferred.spice").directions.empty());

    CHECK_THROWS_WITH_AS(with(given + " Z:I"), doctest::Contains("pass_gate.spice:4: *.PININFO names Z, which is not a port of PASS_GATE"),
                         std::runtime_error);
    CHECK_THROWS_WITH_AS(with(given + "\n*.PININFO D:O"), doctest::Contains("pass_gate.spice:5: *.PININFO gives port D a second direction"),
                         std::runtime_error);
    CHECK_THROWS_WITH_AS(with("*.PININFO D:X EN:I A:I Y:O VDD:B VSS:B"),
                         doctest::Contains("pass_gate.spice:4: *.PININFO gives D the direction 'X', and a direction is I, O or B"), std::runtime_error);
    CHECK_THROWS_WITH_AS(with("*.PININFO D:I EN:I A:I Y:O VDD:I VSS:B"),
                         doctest::Contains("pass_gate.spice:4: *.PININFO gives the rail VDD the direction I, and a rail is B"), std::runtime_error);
    CHECK_THROWS_WITH_AS(with("*.PININFO D:I A:I Y:O VDD:B VSS:B"),
                         doctest::Contains("pass_gate.spice:3: port EN of PASS_GATE has no direction in *.PININFO"), std::runtime_error);
}

TEST_CASE("the sizing step applies drive, ratio and stack factor, and folds what its band can't hold") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    Sizing s = library_sizing(1.75, 1.2);
    SizedCell inv = size_cell(read_topology("cells/INV_X1.spice"), s, t, rules.grid());
    REQUIRE(inv.transistors.size() == 2);
    CHECK(inv.transistors[0].w == 740);
    CHECK(inv.transistors[1].w == 1295);
    CHECK(inv.stacked.empty());

    SizedCell stack = size_cell(read_topology("tests/cases/engine/stack2.spice"), s, t, rules.grid());
    CHECK(stack.stacked == std::set<std::string>{"MN1", "MN2"});
    CHECK(stack.transistors[0].w == 890);  // 0.888 um on the 5 nm grid
    CHECK(stack.transistors[2].w == 1295);

    s.stack = 1.5;
    SizedCell folded = size_cell(read_topology("tests/cases/engine/stack2.spice"), s, t, rules.grid());
    REQUIRE(folded.transistors.size() == 6);  // 1.11 um of stacked NMOS in a 0.98 um band is two fingers
    CHECK(folded.transistors[0].w == 555);
    s.stack = 1;
    SizedCell wide = size_cell(read_topology("tests/cases/engine/wide.spice"), s, t, rules.grid());
    REQUIRE(wide.transistors.size() == 4);  // 3 x 1.295 um of PMOS in a 1.76 um band is three fingers
    CHECK(wide.transistors[1].name == "MP_0");
    CHECK(wide.transistors[3].w == 1295);

    s.base_width = 200;
    CHECK_THROWS_WITH_AS(size_cell(read_topology("cells/INV_X1.spice"), s, t, rules.grid()), doctest::Contains("narrower than a contacted diffusion"),
                         std::runtime_error);
}

TEST_CASE("the schematic is the sized netlist in the kit's device names") {
    RuleTable rules = RuleTable::load(rules_path);
    auto in = prepare(inverter_request());
    std::string text = schematic_text(in.cell);
    CHECK(text.find(".subckt INV_X1 A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n") != std::string::npos);
    CHECK(text.find("XMN Y A VSS VSS sg13_lv_nmos w=0.740u l=0.130u") != std::string::npos);
    CHECK(text.find("XMP Y A VDD VDD sg13_lv_pmos w=1.295u l=0.130u") != std::string::npos);
}
