// Kit cell info tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>

#include "kit/cell_info.h"
#include "kit/liberty_reader.h"

using namespace probecap::kit;

namespace {

using Strings = std::vector<std::string>;

std::filesystem::path pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set, so the kit files cannot be found");
    return root;
}

const LibertyGroup& case_library()
{
    static const LibertyGroup library =
        read_liberty(std::filesystem::path(PROBECAP_SOURCE_DIR) / "tests" / "cases" / "kit_small.lib");
    return library;
}

const LibertyGroup& kit_library(const std::string& relative, const std::set<std::string>& cells)
{
    static std::map<std::string, LibertyGroup> cache;
    auto found = cache.find(relative);
    if (found == cache.end())
        found = cache.emplace(relative, read_liberty(pdk_root() / relative, cells)).first;
    return found->second;
}

const LibertyGroup& hd_library()
{
    return kit_library("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
                       {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_2", "sky130_fd_sc_hd__dfxtp_1"});
}

const LibertyGroup& hdll_library()
{
    return kit_library("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz",
                       {"sky130_fd_sc_hdll__inv_2", "sky130_fd_sc_hdll__nand3_2", "sky130_fd_sc_hdll__muxb16to1_1"});
}

// Expect a LibertyError containing a fragment from a one-cell library.
void expect_cell_error(const std::string& cell_body, const std::string& fragment)
{
    const LibertyGroup library = parse_liberty("library (x) {\n  cell (c) {\n" + cell_body + "  }\n}\n", "x.lib");
    try {
        read_kit_cell(library, "c");
        ADD_FAILURE() << "accepted cell body:\n" << cell_body;
    } catch (const LibertyError& error) {
        std::cout << "  rejected: " << error.what() << "\n";
        EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
    }
}

}  // namespace

TEST(KitCellInfo, ReadsCombinationalCell)
{
    const KitCell cell = read_kit_cell(case_library(), "nokit__inv_1");
    EXPECT_EQ(cell.name, "nokit__inv_1");
    EXPECT_EQ(cell.area, 0.0);

    ASSERT_EQ(cell.pg_pins.size(), 4u);
    EXPECT_EQ(cell.pg_pins[0].name, "VGND");
    EXPECT_EQ(cell.pg_pins[0].pg_type, "primary_ground");
    EXPECT_EQ(cell.pg_pins[0].voltage_name, "VGND");
    EXPECT_EQ(cell.pg_pins[2].name, "VPB");
    EXPECT_EQ(cell.pg_pins[2].pg_type, "nwell");

    ASSERT_EQ(cell.pins.size(), 2u);
    const KitPin& input = cell.pin("A");
    EXPECT_EQ(input.direction, "input");
    EXPECT_FALSE(input.clock);
    EXPECT_EQ(input.function, "");
    EXPECT_EQ(input.related_power_pin, "VPWR");
    EXPECT_EQ(input.related_ground_pin, "VGND");
    EXPECT_DOUBLE_EQ(*input.kit_capacitance, 0.002);
    EXPECT_DOUBLE_EQ(*input.kit_rise_capacitance, 0.0021);
    EXPECT_DOUBLE_EQ(*input.kit_fall_capacitance, 0.0019);

    const KitPin& output = cell.pin("Y");
    EXPECT_EQ(output.direction, "output");
    EXPECT_EQ(output.function, "(!A)");
    EXPECT_EQ(output.kit_capacitance, std::nullopt);
    EXPECT_TRUE(cell.state_groups.empty());

    EXPECT_EQ(cell.input_pins(), Strings{"A"});
    EXPECT_EQ(cell.output_pins(), Strings{"Y"});
    EXPECT_THROW(cell.pin("B"), std::out_of_range);
}

TEST(KitCellInfo, ReadsFlopAndLatch)
{
    const KitCell flop = read_kit_cell(case_library(), "nokit__dff_1");
    EXPECT_EQ(flop.input_pins(), (Strings{"CLK", "D", "RESET_B"}));
    EXPECT_EQ(flop.output_pins(), Strings{"Q"});
    EXPECT_TRUE(flop.pin("CLK").clock);
    EXPECT_FALSE(flop.pin("D").clock);
    EXPECT_EQ(flop.pin("Q").function, "IQ");

    // the test_cell copy is not read
    ASSERT_EQ(flop.state_groups.size(), 1u);
    const KitStateGroup& state = flop.state_groups.front();
    EXPECT_EQ(state.type, "ff");
    EXPECT_EQ(state.names, (Strings{"IQ", "IQ_N"}));
    const std::vector<std::pair<std::string, std::string>> attributes{
        {"clocked_on", "CLK"}, {"next_state", "D"}, {"clear", "!RESET_B"}};
    EXPECT_EQ(state.attributes, attributes);

    const KitCell latch = read_kit_cell(case_library(), "nokit__dlat_1");
    ASSERT_EQ(latch.state_groups.size(), 1u);
    EXPECT_EQ(latch.state_groups.front().type, "latch");
    const std::vector<std::pair<std::string, std::string>> latch_attributes{{"data_in", "D"}, {"enable", "GATE"}};
    EXPECT_EQ(latch.state_groups.front().attributes, latch_attributes);
    EXPECT_TRUE(latch.pin("GATE").clock);
    EXPECT_EQ(latch.input_pins(), (Strings{"D", "GATE"}));
}

TEST(KitCellInfo, ReadsThreeStateAndSharedPinGroups)
{
    const KitCell cell = read_kit_cell(case_library(), "nokit__ebuf_1");
    EXPECT_EQ(cell.input_pins(), (Strings{"A", "B", "TE_B"}));
    EXPECT_EQ(cell.output_pins(), (Strings{"PAD", "Z"}));
    EXPECT_DOUBLE_EQ(*cell.pin("B").kit_capacitance, 0.0012);
    EXPECT_EQ(cell.pin("PAD").direction, "inout");
    EXPECT_EQ(cell.pin("PAD").three_state, "TE_B");
    EXPECT_EQ(cell.pin("Z").function, "(A|B)");
    EXPECT_EQ(cell.pin("Z").three_state, "TE_B");
    EXPECT_TRUE(cell.pg_pins.empty());
}

TEST(KitCellInfo, RejectsMissingOrUnsupportedCells)
{
    try {
        read_kit_cell(case_library(), "nokit__nand9_1");
        ADD_FAILURE() << "missing cell was accepted";
    } catch (const LibertyError& error) {
        EXPECT_NE(std::string(error.what()).find("nokit__nand9_1"), std::string::npos) << error.what();
    }
    // a prefix of a real name is not the cell
    EXPECT_THROW(read_kit_cell(case_library(), "nokit__inv"), LibertyError);
    EXPECT_THROW(read_kit_cell(case_library(), "nokit__mux4_1"), LibertyError);
}

TEST(KitCellInfo, RejectsGarbledPins)
{
    expect_cell_error("    pin (A) { capacitance : 0.1; }\n", "no direction");
    expect_cell_error("    pin (A) { direction : sideways; }\n", "sideways");
    expect_cell_error("    pin (A) { direction : input; clock : yes; }\n", "clock");
    expect_cell_error("    pin (A) { direction : input; capacitance : 0.0.1; }\n", "capacitance");
    expect_cell_error("    pin (A) { direction : input; rise_capacitance : none; }\n", "rise_capacitance");
    expect_cell_error("    pin () { direction : input; }\n", "no name");
    expect_cell_error("    pg_pin (VPWR) { pg_type : primary_power; }\n", "voltage_name");
    expect_cell_error("    pg_pin (VPWR) { voltage_name : VPWR; }\n", "pg_type");
    expect_cell_error("    bundle (D) { members (D0, D1); direction : input; }\n", "bundle");
}

TEST(KitCellInfo, JsonRoundTrip)
{
    for (const std::string name : {"nokit__inv_1", "nokit__dff_1", "nokit__ebuf_1"}) {
        KitCell cell = read_kit_cell(case_library(), name);
        cell.area = 3.7536;
        const nlohmann::json json = to_json(cell);
        const KitCell back = kit_cell_from_json(json);

        EXPECT_EQ(back.name, cell.name);
        EXPECT_EQ(back.area, cell.area);
        ASSERT_EQ(back.pg_pins.size(), cell.pg_pins.size());
        for (std::size_t i = 0; i < cell.pg_pins.size(); ++i) {
            EXPECT_EQ(back.pg_pins[i].name, cell.pg_pins[i].name);
            EXPECT_EQ(back.pg_pins[i].pg_type, cell.pg_pins[i].pg_type);
            EXPECT_EQ(back.pg_pins[i].voltage_name, cell.pg_pins[i].voltage_name);
        }
        ASSERT_EQ(back.pins.size(), cell.pins.size());
        for (std::size_t i = 0; i < cell.pins.size(); ++i) {
            const KitPin& a = cell.pins[i];
            const KitPin& b = back.pins[i];
            EXPECT_EQ(b.name, a.name);
            EXPECT_EQ(b.direction, a.direction);
            EXPECT_EQ(b.function, a.function);
            EXPECT_EQ(b.three_state, a.three_state);
            EXPECT_EQ(b.clock, a.clock);
            EXPECT_EQ(b.related_power_pin, a.related_power_pin);
            EXPECT_EQ(b.related_ground_pin, a.related_ground_pin);
            EXPECT_EQ(b.kit_capacitance, a.kit_capacitance);
            EXPECT_EQ(b.kit_rise_capacitance, a.kit_rise_capacitance);
            EXPECT_EQ(b.kit_fall_capacitance, a.kit_fall_capacitance);
        }
        ASSERT_EQ(back.state_groups.size(), cell.state_groups.size());
        for (std::size_t i = 0; i < cell.state_groups.size(); ++i) {
            EXPECT_EQ(back.state_groups[i].type, cell.state_groups[i].type);
            EXPECT_EQ(back.state_groups[i].names, cell.state_groups[i].names);
            EXPECT_EQ(back.state_groups[i].attributes, cell.state_groups[i].attributes);
        }
        EXPECT_EQ(to_json(back), json);

        // every top-level and pin field is required
        for (const auto& item : json.items()) {
            nlohmann::json partial = json;
            partial.erase(item.key());
            EXPECT_ANY_THROW(kit_cell_from_json(partial)) << item.key();
        }
        for (const auto& item : json.at("pins").at(0).items()) {
            nlohmann::json partial = json;
            partial["pins"][0].erase(item.key());
            EXPECT_ANY_THROW(kit_cell_from_json(partial)) << item.key();
        }
    }
}

TEST(KitCellInfo, KitHdCells)
{
    const KitCell inverter = read_kit_cell(hd_library(), "sky130_fd_sc_hd__inv_2");
    EXPECT_EQ(inverter.input_pins(), Strings{"A"});
    EXPECT_EQ(inverter.output_pins(), Strings{"Y"});
    EXPECT_EQ(inverter.pin("Y").function, "(!A)");
    EXPECT_DOUBLE_EQ(*inverter.pin("A").kit_capacitance, 0.004459);
    EXPECT_DOUBLE_EQ(*inverter.pin("A").kit_rise_capacitance, 0.004642);
    EXPECT_DOUBLE_EQ(*inverter.pin("A").kit_fall_capacitance, 0.004276);
    ASSERT_EQ(inverter.pg_pins.size(), 4u);
    EXPECT_EQ(inverter.pg_pins[3].name, "VPWR");
    EXPECT_EQ(inverter.pg_pins[3].pg_type, "primary_power");

    // the kit writes the NAND3 function as a sum of inverted inputs
    const KitCell nand = read_kit_cell(hd_library(), "sky130_fd_sc_hd__nand3_2");
    EXPECT_EQ(nand.input_pins(), (Strings{"A", "B", "C"}));
    EXPECT_EQ(nand.output_pins(), Strings{"Y"});
    EXPECT_EQ(nand.pin("Y").function, "(!A) | (!B) | (!C)");
    EXPECT_EQ(nand.pin("C").related_power_pin, "VPWR");
    EXPECT_EQ(nand.pin("C").related_ground_pin, "VGND");

    const KitCell flop = read_kit_cell(hd_library(), "sky130_fd_sc_hd__dfxtp_1");
    EXPECT_EQ(flop.input_pins(), (Strings{"CLK", "D"}));
    EXPECT_EQ(flop.output_pins(), Strings{"Q"});
    EXPECT_TRUE(flop.pin("CLK").clock);
    ASSERT_EQ(flop.state_groups.size(), 1u);
    EXPECT_EQ(flop.state_groups[0].names, (Strings{"IQ", "IQ_N"}));
    const std::vector<std::pair<std::string, std::string>> attributes{{"clocked_on", "CLK"}, {"next_state", "D"}};
    EXPECT_EQ(flop.state_groups[0].attributes, attributes);

    // a cell outside the filter is reported as missing
    EXPECT_THROW(read_kit_cell(hd_library(), "sky130_fd_sc_hd__inv_4"), LibertyError);
}

TEST(KitCellInfo, KitHdllCells)
{
    const KitCell inverter = read_kit_cell(hdll_library(), "sky130_fd_sc_hdll__inv_2");
    EXPECT_EQ(inverter.input_pins(), Strings{"A"});
    EXPECT_EQ(inverter.pin("Y").function, "(!A)");
    EXPECT_DOUBLE_EQ(*inverter.pin("A").kit_capacitance, 0.004517);

    const KitCell nand = read_kit_cell(hdll_library(), "sky130_fd_sc_hdll__nand3_2");
    EXPECT_EQ(nand.input_pins(), (Strings{"A", "B", "C"}));
    EXPECT_EQ(nand.output_pins(), Strings{"Y"});
    EXPECT_EQ(nand.pin("Y").function, "(!A) | (!B) | (!C)");

    // bus pins are refused rather than dropped
    EXPECT_THROW(read_kit_cell(hdll_library(), "sky130_fd_sc_hdll__muxb16to1_1"), LibertyError);
}
