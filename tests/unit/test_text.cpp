// Text helpers
#include <gtest/gtest.h>

#include <stdexcept>

#include "util/text.h"

using probecap::text::lower;
using probecap::text::number;
using probecap::text::trim;
using probecap::text::words;

TEST(Text, LowerTouchesLettersOnly) {
    EXPECT_EQ(lower(".SUBCKT Inv_2 A"), ".subckt inv_2 a");
    EXPECT_EQ(lower(""), "");
}

TEST(Text, TrimAndWords) {
    EXPECT_EQ(trim(" \t a b \r\n"), "a b");
    EXPECT_EQ(trim("   "), "");
    const auto split = words("  meas  =\t1.5e-15 ");
    ASSERT_EQ(split.size(), 3u);
    EXPECT_EQ(split[0], "meas");
    EXPECT_EQ(split[2], "1.5e-15");
}

TEST(Text, SignificantDigits) {
    EXPECT_EQ(number(0.1 + 0.2, 12), "0.3");
    EXPECT_EQ(number(2.0412415e-10, 12), "2.0412415e-10");
    EXPECT_EQ(number(4.5912345678, 7), "4.591235");
    EXPECT_EQ(number(-3.3, 12), "-3.3");
}

TEST(Text, FixedDecimalsDropTheSignOfZero) {
    EXPECT_EQ(number(1.23456, 3, 'f'), "1.235");
    EXPECT_EQ(number(-0.0004, 3, 'f'), "0.000");
    EXPECT_EQ(number(-0.0005001, 3, 'f'), "-0.001");
}

TEST(Text, UnknownConversionThrows) {
    EXPECT_THROW(number(1.0, 3, 'e'), std::invalid_argument);
}

TEST(Text, ParseFiniteTakesWholeFieldsOnly) {
    double value = 0;
    EXPECT_TRUE(probecap::text::parse_finite("1.5e-3", value));
    EXPECT_DOUBLE_EQ(value, 1.5e-3);
    EXPECT_TRUE(probecap::text::parse_finite("+2", value));
    EXPECT_DOUBLE_EQ(value, 2.0);
    EXPECT_TRUE(probecap::text::parse_finite("-0.25", value));
    EXPECT_DOUBLE_EQ(value, -0.25);
    for (const std::string garbled : {"", "+", "++1", "+-1", "-+1", "1.5x", " 1", "1 ", "nan", "-inf", "+inf", "inf",
                                      "1e999", "0x10", "1,5"})
        EXPECT_FALSE(probecap::text::parse_finite(garbled, value)) << garbled;
}
