// Side-input vector tests
#include <gtest/gtest.h>

#include <string>
#include <utility>
#include <vector>

#include "measure/charge.h"
#include "measure/vectors.h"

using probecap::kit::KitCell;
using probecap::kit::KitPin;
using probecap::measure::BenchCase;
using probecap::measure::CaseMode;
using probecap::measure::combinational_cases;
using probecap::measure::MeasureError;

namespace {

KitPin input(const std::string& name) {
    KitPin pin;
    pin.name = name;
    pin.direction = "input";
    return pin;
}

KitPin output(const std::string& name, const std::string& function) {
    KitPin pin;
    pin.name = name;
    pin.direction = "output";
    pin.function = function;
    return pin;
}

KitCell make_cell(const std::string& name, std::vector<KitPin> pins) {
    KitCell cell;
    cell.name = name;
    cell.pins = std::move(pins);
    return cell;
}

std::vector<std::string> labels(const std::vector<BenchCase>& cases) {
    std::vector<std::string> result;
    for (const BenchCase& bench_case : cases)
        result.push_back(bench_case.label);
    return result;
}

int count_switching(const std::vector<BenchCase>& cases) {
    int count = 0;
    for (const BenchCase& bench_case : cases)
        count += bench_case.mode == CaseMode::switching;
    return count;
}

}  // namespace

TEST(Vectors, Inverter) {
    KitCell cell = make_cell("sky130_fd_sc_hd__inv_2", {input("A"), output("Y", "(!A)")});
    std::vector<BenchCase> cases = combinational_cases(cell);

    ASSERT_EQ(cases.size(), 1U);
    EXPECT_EQ(cases[0].pin, "A");
    EXPECT_TRUE(cases[0].side.empty());
    EXPECT_EQ(cases[0].mode, CaseMode::switching);
    EXPECT_EQ(cases[0].label, "A switching");
}

TEST(Vectors, Nand3OrderAndModes) {
    KitCell cell = make_cell("sky130_fd_sc_hd__nand3_2",
                             {input("A"), input("B"), input("C"), output("Y", "(!A) | (!B) | (!C)")});
    std::vector<BenchCase> cases = combinational_cases(cell);

    ASSERT_EQ(cases.size(), 12U);
    EXPECT_EQ(count_switching(cases), 3);
    std::vector<std::string> expected = {
        "A B=0 C=0 held", "A B=0 C=1 held", "A B=1 C=0 held", "A B=1 C=1 switching",
        "B A=0 C=0 held", "B A=0 C=1 held", "B A=1 C=0 held", "B A=1 C=1 switching",
        "C A=0 B=0 held", "C A=0 B=1 held", "C A=1 B=0 held", "C A=1 B=1 switching",
    };
    EXPECT_EQ(labels(cases), expected);

    // Check the side map behind one label
    EXPECT_EQ(cases[2].pin, "A");
    EXPECT_EQ(cases[2].side, (std::map<std::string, bool>{{"B", true}, {"C", false}}));
    EXPECT_EQ(cases[2].mode, CaseMode::held);
}

TEST(Vectors, NestedFunctionGivesSameModes) {
    KitCell cell = make_cell("sky130_fd_sc_hd__nand3_2",
                             {input("A"), input("B"), input("C"), output("Y", "!((A&B)&C)")});
    std::vector<BenchCase> cases = combinational_cases(cell);
    ASSERT_EQ(cases.size(), 12U);
    EXPECT_EQ(count_switching(cases), 3);
    EXPECT_EQ(cases[3].label, "A B=1 C=1 switching");
}

TEST(Vectors, XorAlwaysSwitches) {
    KitCell cell = make_cell("sky130_fd_sc_hd__xor2_1",
                             {input("A"), input("B"), output("X", "(A&!B) | (!A&B)")});
    std::vector<BenchCase> cases = combinational_cases(cell);
    ASSERT_EQ(cases.size(), 4U);
    EXPECT_EQ(count_switching(cases), 4);
    EXPECT_EQ(labels(cases),
              (std::vector<std::string>{"A B=0 switching", "A B=1 switching", "B A=0 switching",
                                        "B A=1 switching"}));
}

TEST(Vectors, MuxSelectHoldsData) {
    KitCell cell = make_cell("sky130_fd_sc_hd__mux2_1",
                             {input("A0"), input("A1"), input("S"), output("X", "(A0&!S) | (A1&S)")});
    std::vector<BenchCase> cases = combinational_cases(cell);
    ASSERT_EQ(cases.size(), 12U);

    // A0 drives X only while S=0
    EXPECT_EQ(cases[0].label, "A0 A1=0 S=0 switching");
    EXPECT_EQ(cases[1].label, "A0 A1=0 S=1 held");
    EXPECT_EQ(cases[2].label, "A0 A1=1 S=0 switching");
    EXPECT_EQ(cases[3].label, "A0 A1=1 S=1 held");

    // S switches X only when A0 and A1 differ
    EXPECT_EQ(cases[8].label, "S A0=0 A1=0 held");
    EXPECT_EQ(cases[9].label, "S A0=0 A1=1 switching");
    EXPECT_EQ(cases[10].label, "S A0=1 A1=0 switching");
    EXPECT_EQ(cases[11].label, "S A0=1 A1=1 held");
}

TEST(Vectors, AnyOutputSwitching) {
    // Make the first output decide one pin and the second output the other, in both orders
    for (bool swapped : {false, true}) {
        KitPin and_output = output("X", "(A&B)");
        KitPin follower = output("Y", "(B)");
        std::vector<KitPin> pins = {input("A"), input("B")};
        pins.push_back(swapped ? follower : and_output);
        pins.push_back(swapped ? and_output : follower);
        std::vector<BenchCase> cases = combinational_cases(make_cell("two_outputs", pins));

        EXPECT_EQ(labels(cases), (std::vector<std::string>{"A B=0 held", "A B=1 switching",
                                                           "B A=0 switching", "B A=1 switching"}))
            << "swapped " << swapped;
    }
}

TEST(Vectors, InputLimit) {
    // Accept twelve inputs and reject thirteen
    for (std::size_t count : {12U, 13U}) {
        std::vector<KitPin> pins;
        std::string function;
        for (std::size_t k = 0; k < count; ++k) {
            std::string name = "I" + std::to_string(k);
            pins.push_back(input(name));
            function += (k ? "&" : "") + name;
        }
        pins.push_back(output("X", function));
        KitCell cell = make_cell("wide_and", pins);

        if (count == 12) {
            std::vector<BenchCase> cases = combinational_cases(cell);
            EXPECT_EQ(cases.size(), 12U * 2048U);
            EXPECT_EQ(count_switching(cases), 12);
        } else {
            EXPECT_THROW(combinational_cases(cell), MeasureError);
        }
    }
}

TEST(Vectors, OutputWithoutFunctionThrows) {
    KitCell cell = make_cell("sky130_fd_sc_hd__inv_2", {input("A"), output("Y", "")});
    EXPECT_THROW(combinational_cases(cell), MeasureError);
}

TEST(Vectors, GarbledFunctionThrows) {
    KitCell cell = make_cell("sky130_fd_sc_hd__inv_2", {input("A"), output("Y", "(!A")});
    EXPECT_THROW(combinational_cases(cell), MeasureError);
}

TEST(Vectors, FunctionOfStateThrows) {
    KitCell cell = make_cell("sky130_fd_sc_hd__dfxtp_1",
                             {input("CLK"), input("D"), output("Q", "IQ")});
    try {
        combinational_cases(cell);
        FAIL() << "a function of IQ was accepted";
    } catch (const MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find("IQ"), std::string::npos) << error.what();
    }
}

TEST(Vectors, MissingPinsThrow) {
    EXPECT_THROW(combinational_cases(make_cell("no_output", {input("A")})), MeasureError);
    EXPECT_THROW(combinational_cases(make_cell("no_input", {output("HI", "1")})), MeasureError);
}
