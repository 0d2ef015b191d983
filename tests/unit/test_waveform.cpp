// wrdata reader tests
#include <gtest/gtest.h>

#include <string>

#include "measure/charge.h"
#include "measure/waveform.h"

using probecap::measure::MeasureError;
using probecap::measure::parse_wrdata;
using probecap::measure::Waveform;

namespace {

// Copy the ngspice 45 layout, with a leading space and padded columns
const std::string table =
    " time            v(a)            i(V1)          \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e-13  9.00000000e-01 -4.40960000e-05 \n"
    " 2.00000000e-13  1.80000000e+00  0.00000000e+00 \n";

}  // namespace

TEST(Waveform, ReadsTable) {
    Waveform waveform = parse_wrdata(table);
    EXPECT_EQ(waveform.names, (std::vector<std::string>{"v(a)", "i(V1)"}));
    ASSERT_EQ(waveform.time.size(), 3U);
    EXPECT_DOUBLE_EQ(waveform.time[1], 1e-13);
    EXPECT_DOUBLE_EQ(waveform.column("v(a)")[2], 1.8);
    EXPECT_DOUBLE_EQ(waveform.column("i(V1)")[1], -4.4096e-5);
}

TEST(Waveform, NamesIgnoreCase) {
    Waveform waveform = parse_wrdata(table);
    EXPECT_DOUBLE_EQ(waveform.column("i(v1)")[1], -4.4096e-5);
    EXPECT_DOUBLE_EQ(waveform.column("V(A)")[1], 0.9);
    EXPECT_THROW(waveform.column("v(b)"), std::runtime_error);
}

TEST(Waveform, AcceptsBlankLinesAndCarriageReturns) {
    Waveform waveform = parse_wrdata("\n time v(a)\r\n 0 0\r\n 1e-12 1.8\r\n\n");
    ASSERT_EQ(waveform.time.size(), 2U);
    EXPECT_DOUBLE_EQ(waveform.column("v(a)")[1], 1.8);
}

TEST(Waveform, RepeatedTimeIsAccepted) {
    Waveform waveform = parse_wrdata("time v(a)\n0 0\n1e-12 0.5\n1e-12 0.5\n2e-12 1\n");
    EXPECT_EQ(waveform.time.size(), 4U);
}

TEST(Waveform, DecreasingTimeThrows) {
    EXPECT_THROW(parse_wrdata("time v(a)\n0 0\n2e-12 0.5\n1e-12 1\n"), MeasureError);
}

TEST(Waveform, EmptyTextThrows) {
    EXPECT_THROW(parse_wrdata(""), MeasureError);
    EXPECT_THROW(parse_wrdata(" \n\n"), MeasureError);
}

TEST(Waveform, MissingHeaderThrows) {
    EXPECT_THROW(parse_wrdata("0 0\n1e-12 1.8\n"), MeasureError);
}

TEST(Waveform, HeaderProblemsThrow) {
    EXPECT_THROW(parse_wrdata("v-sweep v(a)\n0 0\n1 1\n"), MeasureError);
    EXPECT_THROW(parse_wrdata("time\n0\n1\n"), MeasureError);
    EXPECT_THROW(parse_wrdata("time v(a) V(A)\n0 0 0\n1 1 1\n"), MeasureError);
}

TEST(Waveform, WrongFieldCountThrows) {
    EXPECT_THROW(parse_wrdata("time v(a) v(b)\n0 0 0\n1e-12 1\n"), MeasureError);
    EXPECT_THROW(parse_wrdata("time v(a) v(b)\n0 0 0\n1e-12 1 1 1\n"), MeasureError);
}

TEST(Waveform, GarbledNumberThrows) {
    EXPECT_THROW(parse_wrdata("time v(a)\n0 0\n1e-12 1.8x\n"), MeasureError);
    EXPECT_THROW(parse_wrdata("time v(a)\n0 0\n1e-12 nan\n"), MeasureError);
    EXPECT_THROW(parse_wrdata("time v(a)\n0 0\n1e-12 1,8\n"), MeasureError);
}

TEST(Waveform, ErrorNamesTheLine) {
    try {
        parse_wrdata("time v(a)\n0 0\n1e-12 1.8x\n");
        FAIL() << "a garbled number was accepted";
    } catch (const MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find("line 3"), std::string::npos) << error.what();
    }
}

TEST(Waveform, TooFewRowsThrows) {
    EXPECT_THROW(parse_wrdata("time v(a)\n"), MeasureError);
    EXPECT_THROW(parse_wrdata("time v(a)\n0 0\n"), MeasureError);
}
