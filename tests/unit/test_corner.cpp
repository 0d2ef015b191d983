// Corner record tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>

#include "kit/corner.h"
#include "kit/liberty_reader.h"

using namespace probecap::kit;

namespace {

const std::string cases_library = "nokit";
const std::string cases_corner = "tt_025C_1v80";

std::filesystem::path case_path(const std::string& name)
{
    return std::filesystem::path(PROBECAP_SOURCE_DIR) / "tests" / "cases" / name;
}

std::filesystem::path pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set, so the kit files cannot be found");
    return root;
}

std::string case_text()
{
    return read_text_maybe_gz(case_path("kit_small.lib"));
}

// Replace the one line that contains a fragment; the fragment must be present once.
std::string replace_line(const std::string& text, const std::string& fragment, const std::string& line)
{
    const std::size_t found = text.find(fragment);
    if (found == std::string::npos || text.find(fragment, found + 1) != std::string::npos)
        throw std::runtime_error("fragment '" + fragment + "' is not in the case exactly once");
    const std::size_t begin = text.rfind('\n', found) + 1;
    const std::size_t end = text.find('\n', found);
    return text.substr(0, begin) + line + text.substr(end);
}

CornerRecord read_case(const std::string& text, SlewIndexSource source = SlewIndexSource::driver_waveform)
{
    return read_corner_record(parse_liberty(text, "kit_small.lib"), cases_library, cases_corner, source);
}

void expect_record_error(const std::string& text, const std::string& fragment)
{
    try {
        read_case(text);
        ADD_FAILURE() << "accepted a header for which '" << fragment << "' was expected";
    } catch (const LibertyError& error) {
        std::cout << "  rejected: " << error.what() << "\n";
        EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
    }
}

// Read the header of a kit file once per file.
const CornerRecord& kit_record(const std::filesystem::path& relative, const std::string& library,
                               const std::string& corner, SlewIndexSource source,
                               const std::set<std::string>& cells = {"none"})
{
    static std::map<std::string, CornerRecord> cache;
    const std::string key = relative.string() + "|" + std::to_string(static_cast<int>(source));
    auto found = cache.find(key);
    if (found == cache.end()) {
        const LibertyGroup header = read_liberty(pdk_root() / relative, cells);
        found = cache.emplace(key, read_corner_record(header, library, corner, source)).first;
    }
    return found->second;
}

}  // namespace

TEST(KitCorner, ModelSectionFromCornerName)
{
    EXPECT_EQ(model_section_for_corner("tt_025C_1v80"), "tt");
    EXPECT_EQ(model_section_for_corner("ff_100C_1v95"), "ff");
    EXPECT_EQ(model_section_for_corner("ss_n40C_1v44"), "ss");
    EXPECT_EQ(model_section_for_corner("sf_025C_1v80"), "sf");
    EXPECT_EQ(model_section_for_corner("fs_025C_1v80"), "fs");
    EXPECT_EQ(model_section_for_corner("ff_n40C_1v56"), "ff");
}

TEST(KitCorner, ModelSectionRejectsOtherNames)
{
    for (const std::string corner :
         {"tt025C1v80", "xx_025C_1v80", "", "nokit", "tt", "tt_025C", "tt_025C_1v8", "tt_025C_1v800",
          "tt_25_1v80", "tt_5C_1v80", "tt_0025C_1v80", "tt_025C_1.80", "TT_025C_1v80", "tt_025C_1v80_ccsnoise",
          "tt_025c_1v80", "tt__025C_1v80", "ttt_025C_1v80"}) {
        try {
            model_section_for_corner(corner);
            ADD_FAILURE() << "accepted corner '" << corner << "'";
        } catch (const std::invalid_argument& error) {
            EXPECT_NE(std::string(error.what()).find("'" + corner + "'"), std::string::npos) << error.what();
        }
    }
}

TEST(KitCorner, ReferenceSlewPicksNearestEntry)
{
    // hd driver waveform index, whose middle entry is the geometric mean
    EXPECT_DOUBLE_EQ(reference_slew({0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5}),
                     0.1224745);

    // nearer neighbour below or above the mean of 4, in both orders
    EXPECT_DOUBLE_EQ(reference_slew({1, 3.5, 5, 16}), 3.5);
    EXPECT_DOUBLE_EQ(reference_slew({16, 5, 3.5, 1}), 3.5);
    EXPECT_DOUBLE_EQ(reference_slew({1, 3, 4.5, 16}), 4.5);
    EXPECT_DOUBLE_EQ(reference_slew({16, 4.5, 3, 1}), 4.5);

    // a tie goes to the smaller entry, in both orders
    EXPECT_DOUBLE_EQ(reference_slew({1, 3, 5, 16}), 3.0);
    EXPECT_DOUBLE_EQ(reference_slew({16, 5, 3, 1}), 3.0);

    EXPECT_DOUBLE_EQ(reference_slew({0.2}), 0.2);
    EXPECT_DOUBLE_EQ(reference_slew({1, 16}), 1.0);
}

TEST(KitCorner, ReferenceSlewRejectsBadIndex)
{
    EXPECT_THROW(reference_slew({}), std::invalid_argument);
    EXPECT_THROW(reference_slew({0.0, 0.1, 1.0}), std::invalid_argument);
    EXPECT_THROW(reference_slew({0.01, -0.1, 1.0}), std::invalid_argument);
    EXPECT_THROW(reference_slew({0.01, 0.1, -1e-12}), std::invalid_argument);
    EXPECT_NO_THROW(reference_slew({1e-12, 0.1, 1.0}));
}

TEST(KitCorner, UnitConversions)
{
    EXPECT_DOUBLE_EQ(time_unit_in_seconds("1ns"), 1e-9);
    EXPECT_DOUBLE_EQ(time_unit_in_seconds("1ps"), 1e-12);
    EXPECT_DOUBLE_EQ(time_unit_in_seconds("10ps"), 1e-11);
    EXPECT_DOUBLE_EQ(time_unit_in_seconds("100ps"), 1e-10);
    EXPECT_DOUBLE_EQ(time_unit_in_seconds("1us"), 1e-6);
    for (const std::string unit : {"ns", "1nss", "1 ns", "", "1V", "0ns", "-1ns", "1.2.3ns", "1NS"})
        EXPECT_THROW(time_unit_in_seconds(unit), std::invalid_argument) << unit;

    EXPECT_DOUBLE_EQ(capacitance_unit_in_farads(1.0, "pf"), 1e-12);
    EXPECT_DOUBLE_EQ(capacitance_unit_in_farads(1.0, "PF"), 1e-12);
    EXPECT_DOUBLE_EQ(capacitance_unit_in_farads(1.0, "ff"), 1e-15);
    EXPECT_DOUBLE_EQ(capacitance_unit_in_farads(10.0, "fF"), 1e-14);
    EXPECT_THROW(capacitance_unit_in_farads(1.0, "nf"), std::invalid_argument);
    EXPECT_THROW(capacitance_unit_in_farads(1.0, ""), std::invalid_argument);
    EXPECT_THROW(capacitance_unit_in_farads(0.0, "pf"), std::invalid_argument);
    EXPECT_THROW(capacitance_unit_in_farads(-1.0, "pf"), std::invalid_argument);
}

TEST(KitCorner, ReadsCaseHeader)
{
    const CornerRecord record = read_case(case_text());
    EXPECT_EQ(record.library, "nokit");
    EXPECT_EQ(record.corner, "tt_025C_1v80");
    EXPECT_EQ(record.kit_library_name, "nokit__tt_025C_1v80");
    EXPECT_EQ(record.model_section, "tt");

    // the default operating conditions, not the first group
    EXPECT_EQ(record.operating_conditions, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(record.voltage, 1.8);
    EXPECT_DOUBLE_EQ(record.temperature, 25.0);

    EXPECT_DOUBLE_EQ(record.nom_voltage, 1.8);
    EXPECT_DOUBLE_EQ(record.nom_temperature, 25.0);
    EXPECT_DOUBLE_EQ(record.nom_process, 1.0);
    EXPECT_EQ(record.time_unit, "1ns");
    EXPECT_EQ(record.voltage_unit, "1V");
    EXPECT_DOUBLE_EQ(record.capacitive_load_scale, 1.0);
    EXPECT_EQ(record.capacitive_load_name, "pf");
    EXPECT_DOUBLE_EQ(record.capacitive_load_farads(), 1e-12);
    EXPECT_DOUBLE_EQ(record.time_unit_seconds(), 1e-9);

    EXPECT_DOUBLE_EQ(record.slew.lower_rise, 10.0);
    EXPECT_DOUBLE_EQ(record.slew.upper_rise, 90.0);
    EXPECT_DOUBLE_EQ(record.slew.lower_fall, 30.0);
    EXPECT_DOUBLE_EQ(record.slew.upper_fall, 70.0);
    EXPECT_DOUBLE_EQ(record.slew_derate, 0.5);

    // index continued over two lines, mean 0.2, nearest entry 0.15
    EXPECT_EQ(record.slew_index, (std::vector<double>{0.02, 0.05, 0.15, 0.5, 2.0}));
    EXPECT_EQ(record.slew_index_source, SlewIndexSource::driver_waveform);
    EXPECT_DOUBLE_EQ(record.reference_slew, 0.15);

    // 0.15 ns x 0.5 over an 80 % and a 40 % window
    EXPECT_NEAR(record.rise_ramp_seconds(), 0.09375e-9, 1e-21);
    EXPECT_NEAR(record.fall_ramp_seconds(), 0.1875e-9, 1e-21);

    // four supplies in fixed order, the extra net left out
    const std::vector<std::pair<std::string, double>> supplies{
        {"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}};
    EXPECT_EQ(record.voltage_map, supplies);
    EXPECT_DOUBLE_EQ(record.supply("VPB"), 1.8);
    EXPECT_THROW(record.supply("VDDIO"), std::out_of_range);
}

TEST(KitCorner, ReadsDelayTableIndex)
{
    // first cell_rise among the cells read (the tie cell has none)
    const CornerRecord record = read_case(case_text(), SlewIndexSource::delay_table);
    EXPECT_EQ(record.slew_index_source, SlewIndexSource::delay_table);
    EXPECT_EQ(record.slew_index, (std::vector<double>{0.03, 0.3, 3.0}));
    EXPECT_DOUBLE_EQ(record.reference_slew, 0.3);

    // with a filter, the first cell kept decides
    const LibertyGroup filtered = parse_liberty(case_text(), "kit_small.lib", {"nokit__dff_1"});
    const CornerRecord flop = read_corner_record(filtered, cases_library, cases_corner, SlewIndexSource::delay_table);
    EXPECT_EQ(flop.slew_index, (std::vector<double>{0.01, 0.1, 0.4, 4.0}));
    EXPECT_DOUBLE_EQ(flop.reference_slew, 0.1);

    // no cell with a delay table
    const LibertyGroup bare = parse_liberty(case_text(), "kit_small.lib", {"nokit__tiel_1"});
    EXPECT_THROW(read_corner_record(bare, cases_library, cases_corner, SlewIndexSource::delay_table), LibertyError);
}

TEST(KitCorner, RejectsMissingHeaderValues)
{
    const std::string text = case_text();
    for (const std::string attribute :
         {"default_operating_conditions", "nom_voltage", "nom_temperature", "nom_process", "time_unit",
          "voltage_unit", "capacitive_load_unit", "slew_derate_from_library", "slew_lower_threshold_pct_rise",
          "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"})
        expect_record_error(replace_line(text, "    " + attribute, ""), attribute);

    expect_record_error(replace_line(text, "        voltage : 1.8000000000;", ""), "voltage");
    expect_record_error(replace_line(text, "        temperature : 25.000000000;", ""), "temperature");
    expect_record_error(replace_line(text, "voltage_map(\"VPB\"", ""), "VPB");
    expect_record_error(replace_line(text, "default_operating_conditions", "default_operating_conditions : \"ff\";"),
                        "operating_conditions group ff");
    expect_record_error(
        replace_line(replace_line(text, "0.5000000000, 2.0000000000\");", ""), "index_1(\"0.0200000000", "index_1(\"\");"),
        "garbled");

    // driver waveform absent
    const std::size_t begin = text.find("    // driver waveform");
    const std::size_t end = text.find("    voltage_map(\"VDDIO\"");
    expect_record_error(text.substr(0, begin) + text.substr(end), "normalized_driver_waveform");
}

TEST(KitCorner, RejectsGarbledHeaderValues)
{
    const std::string text = case_text();
    expect_record_error(replace_line(text, "nom_voltage", "nom_voltage : 1.8.0;"), "nom_voltage");
    expect_record_error(replace_line(text, "time_unit", "time_unit : \"1xs\";"), "1xs");
    expect_record_error(replace_line(text, "voltage_unit", "voltage_unit : \"1mV\";"), "1mV");
    expect_record_error(replace_line(text, "capacitive_load_unit", "capacitive_load_unit(1.0, \"nf\");"), "nf");
    expect_record_error(replace_line(text, "capacitive_load_unit", "capacitive_load_unit(x, \"pf\");"),
                        "capacitive_load_unit");
    expect_record_error(replace_line(text, "capacitive_load_unit", "capacitive_load_unit : 1.0;"),
                        "capacitive_load_unit");
    expect_record_error(replace_line(text, "voltage_map(\"VPB\"", "voltage_map(\"VPB\", high);"), "voltage_map");
    expect_record_error(replace_line(text, "voltage_map(\"VPB\"", "voltage_map(\"VPB\", inf);"), "voltage_map");
    expect_record_error(replace_line(text, "capacitive_load_unit", "capacitive_load_unit(nan, \"pf\");"),
                        "capacitive_load_unit");
    expect_record_error(replace_line(text, "voltage_map(\"VDDIO\"", "voltage_map(\"VPB\", 1.7);"), "VPB");
    expect_record_error(replace_line(text, "0.0200000000, 0.0500000000", "index_1(\"0.02, 0.05.1, \\"),
                        "0.05.1");
}

TEST(KitCorner, ThresholdAndDerateLimits)
{
    const std::string text = case_text();
    const std::string lower_rise = "slew_lower_threshold_pct_rise";
    const std::string upper_rise = "slew_upper_threshold_pct_rise";
    const std::string lower_fall = "slew_lower_threshold_pct_fall";
    const std::string upper_fall = "slew_upper_threshold_pct_fall";

    // edges of the range are accepted
    const std::string full = replace_line(replace_line(text, lower_rise, lower_rise + " : 0.0;"), upper_rise,
                                          upper_rise + " : 100.0;");
    EXPECT_DOUBLE_EQ(read_case(full).rise_ramp_seconds(), 0.15 * 0.5 * 1e-9);

    // just past each edge
    expect_record_error(replace_line(text, lower_rise, lower_rise + " : -0.5;"), "rise");
    expect_record_error(replace_line(text, upper_rise, upper_rise + " : 100.5;"), "rise");
    expect_record_error(replace_line(text, upper_rise, upper_rise + " : 10.0;"), "rise");
    expect_record_error(replace_line(text, lower_fall, lower_fall + " : 70.0;"), "fall");
    expect_record_error(replace_line(text, upper_fall, upper_fall + " : 29.5;"), "fall");
    expect_record_error(replace_line(text, "slew_derate_from_library", "slew_derate_from_library : 0.0;"),
                        "slew_derate_from_library");

    // a record built by hand is checked as well
    CornerRecord record = read_case(text);
    record.slew.upper_fall = record.slew.lower_fall;
    EXPECT_THROW(record.fall_ramp_seconds(), std::invalid_argument);
    record.slew_derate = 0;
    EXPECT_THROW(record.rise_ramp_seconds(), std::invalid_argument);
}

TEST(KitCorner, RejectsWrongLibraryOrCorner)
{
    const LibertyGroup library = parse_liberty(case_text(), "kit_small.lib");
    EXPECT_THROW(read_corner_record(library, "sky130_fd_sc_hd", cases_corner, SlewIndexSource::driver_waveform), LibertyError);
    EXPECT_THROW(read_corner_record(library, cases_library, "ff_100C_1v95", SlewIndexSource::driver_waveform),
                 LibertyError);
    EXPECT_THROW(read_corner_record(library, cases_library, "nokit", SlewIndexSource::driver_waveform),
                 std::invalid_argument);
    EXPECT_THROW(read_corner_record(*library.child("cell", "nokit__inv_1"), cases_library, cases_corner,
                                    SlewIndexSource::driver_waveform),
                 LibertyError);
}

TEST(KitCorner, JsonRoundTrip)
{
    for (const auto source : {SlewIndexSource::driver_waveform, SlewIndexSource::delay_table}) {
        const CornerRecord record = read_case(case_text(), source);
        const nlohmann::json json = to_json(record);
        const CornerRecord back = corner_from_json(json);

        EXPECT_EQ(back.library, record.library);
        EXPECT_EQ(back.corner, record.corner);
        EXPECT_EQ(back.kit_library_name, record.kit_library_name);
        EXPECT_EQ(back.model_section, record.model_section);
        EXPECT_EQ(back.operating_conditions, record.operating_conditions);
        EXPECT_EQ(back.voltage, record.voltage);
        EXPECT_EQ(back.temperature, record.temperature);
        EXPECT_EQ(back.nom_voltage, record.nom_voltage);
        EXPECT_EQ(back.nom_temperature, record.nom_temperature);
        EXPECT_EQ(back.nom_process, record.nom_process);
        EXPECT_EQ(back.time_unit, record.time_unit);
        EXPECT_EQ(back.voltage_unit, record.voltage_unit);
        EXPECT_EQ(back.capacitive_load_scale, record.capacitive_load_scale);
        EXPECT_EQ(back.capacitive_load_name, record.capacitive_load_name);
        EXPECT_EQ(back.slew.lower_rise, record.slew.lower_rise);
        EXPECT_EQ(back.slew.upper_rise, record.slew.upper_rise);
        EXPECT_EQ(back.slew.lower_fall, record.slew.lower_fall);
        EXPECT_EQ(back.slew.upper_fall, record.slew.upper_fall);
        EXPECT_EQ(back.slew_derate, record.slew_derate);
        EXPECT_EQ(back.slew_index, record.slew_index);
        EXPECT_EQ(back.slew_index_source, record.slew_index_source);
        EXPECT_EQ(back.reference_slew, record.reference_slew);
        EXPECT_EQ(back.voltage_map, record.voltage_map);
        EXPECT_EQ(to_json(back), json);

        // every field is required
        for (const auto& item : json.items()) {
            nlohmann::json partial = json;
            partial.erase(item.key());
            EXPECT_ANY_THROW(corner_from_json(partial)) << item.key();
        }
        nlohmann::json partial = json;
        partial["slew"].erase("upper_fall");
        EXPECT_ANY_THROW(corner_from_json(partial));
        partial = json;
        partial["slew_index_source"] = "nokit";
        EXPECT_THROW(corner_from_json(partial), std::invalid_argument);
    }
}

TEST(KitCorner, KitHdTypical)
{
    const CornerRecord& record = kit_record("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
                                            "sky130_fd_sc_hd", "tt_025C_1v80", SlewIndexSource::driver_waveform);
    EXPECT_EQ(record.kit_library_name, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(record.model_section, "tt");
    EXPECT_EQ(record.operating_conditions, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(record.voltage, 1.8);
    EXPECT_DOUBLE_EQ(record.temperature, 25.0);
    EXPECT_DOUBLE_EQ(record.nom_process, 1.0);
    EXPECT_DOUBLE_EQ(record.slew_derate, 1.0);
    EXPECT_DOUBLE_EQ(record.slew.lower_rise, 20.0);
    EXPECT_DOUBLE_EQ(record.slew.upper_rise, 80.0);
    EXPECT_DOUBLE_EQ(record.slew.lower_fall, 20.0);
    EXPECT_DOUBLE_EQ(record.slew.upper_fall, 80.0);
    EXPECT_EQ(record.slew_index.size(), 8u);
    EXPECT_DOUBLE_EQ(record.reference_slew, 0.1224745);
    EXPECT_NEAR(record.rise_ramp_seconds(), 0.2041242e-9, 1e-16);
    EXPECT_NEAR(record.fall_ramp_seconds(), 0.2041242e-9, 1e-16);
    EXPECT_DOUBLE_EQ(record.capacitive_load_farads(), 1e-12);
    const std::vector<std::pair<std::string, double>> supplies{
        {"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}};
    EXPECT_EQ(record.voltage_map, supplies);
}

TEST(KitCorner, KitHdllTypical)
{
    const CornerRecord& record =
        kit_record("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz", "sky130_fd_sc_hdll",
                   "tt_025C_1v80", SlewIndexSource::delay_table, {"sky130_fd_sc_hdll__inv_2"});
    EXPECT_EQ(record.kit_library_name, "sky130_fd_sc_hdll__tt_025C_1v80");
    EXPECT_EQ(record.model_section, "tt");
    EXPECT_DOUBLE_EQ(record.voltage, 1.8);
    EXPECT_DOUBLE_EQ(record.temperature, 25.0);
    EXPECT_DOUBLE_EQ(record.slew_derate, 0.75);
    EXPECT_DOUBLE_EQ(record.slew.lower_rise, 20.0);
    EXPECT_DOUBLE_EQ(record.slew.upper_fall, 80.0);
    EXPECT_EQ(record.slew_index,
              (std::vector<double>{0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5}));
    EXPECT_DOUBLE_EQ(record.reference_slew, 0.122474);
    EXPECT_NEAR(record.rise_ramp_seconds(), 0.1530925e-9, 1e-16);
    EXPECT_NEAR(record.fall_ramp_seconds(), 0.1530925e-9, 1e-16);

    // hdll has no driver waveform
    const LibertyGroup header =
        read_liberty(pdk_root() / "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz", {"none"});
    EXPECT_THROW(read_corner_record(header, "sky130_fd_sc_hdll", "tt_025C_1v80", SlewIndexSource::driver_waveform),
                 LibertyError);
}

TEST(KitCorner, KitFastCorners)
{
    const CornerRecord& hd = kit_record("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib",
                                        "sky130_fd_sc_hd", "ff_100C_1v95", SlewIndexSource::driver_waveform);
    EXPECT_EQ(hd.model_section, "ff");
    EXPECT_DOUBLE_EQ(hd.voltage, 1.95);
    EXPECT_DOUBLE_EQ(hd.temperature, 100.0);
    EXPECT_DOUBLE_EQ(hd.supply("VPWR"), 1.95);

    const CornerRecord& hdll =
        kit_record("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz", "sky130_fd_sc_hdll",
                   "ff_100C_1v95", SlewIndexSource::delay_table, {"sky130_fd_sc_hdll__inv_2"});
    EXPECT_EQ(hdll.model_section, "ff");
    EXPECT_DOUBLE_EQ(hdll.voltage, 1.95);
    EXPECT_DOUBLE_EQ(hdll.supply("VPWR"), 1.95);
    EXPECT_DOUBLE_EQ(hdll.supply("VGND"), 0.0);

    // the tt file offered as ff is refused
    const LibertyGroup typical =
        read_liberty(pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", {"none"});
    EXPECT_THROW(read_corner_record(typical, "sky130_fd_sc_hd", "ff_100C_1v95", SlewIndexSource::driver_waveform),
                 LibertyError);
}
