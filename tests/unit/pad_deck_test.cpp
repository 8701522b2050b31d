#include "elspread/spice/pad_deck.hpp"

#include <gtest/gtest.h>

#include <stdexcept>

using namespace elspread;

namespace {

const std::string cases = std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/pad_ports/";

PadCorner small_corner()
{
    PadCorner corner;
    corner.name = "typical";
    corner.supplies = {{"VDD", 3.3}, {"VSS", 0.0}};
    return corner;
}

void expect_failure(const std::string& file, const std::string& message)
{
    try {
        read_pad_ports(cases + file, "small");
        FAIL() << file << " was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(message), std::string::npos) << error.what();
    }
}

}

TEST(PadPorts, ReadsEveryRole)
{
    PadPorts ports = read_pad_ports(cases + "small.ports", "small");
    ASSERT_EQ(ports.ports.size(), 6u);
    EXPECT_EQ(ports.find("EN").role, "tie");
    EXPECT_EQ(ports.find("EN").level, "VSS");
    EXPECT_EQ(ports.find("NC").role, "open");
}

TEST(PadPorts, RepeatedPortFails) { expect_failure("repeated.ports", "repeated.ports:3: port A is listed twice"); }

TEST(PadPorts, PinOfNoSupplyFails)
{
    expect_failure("unknown_supply.ports", "unknown_supply.ports:2: A names VDDIO, which is no supply of the list");
}

TEST(PadPorts, GarbledLinesFail)
{
    expect_failure("garbled.ports", "garbled.ports:2: expected NAME supply");
    expect_failure("supply_level.ports", "supply_level.ports:1: expected NAME supply");
}

TEST(PadPorts, MissingFileFails) { expect_failure("does_not_exist.ports", "does_not_exist.ports:0: cannot open"); }

TEST(PadDeck, SuppliesTiesAndInstanceFollowThePortOrder)
{
    PadPorts ports = read_pad_ports(cases + "small.ports", "small");
    std::vector<std::string> order = subcircuit_ports(cases + "small.spice", "small");
    ASSERT_EQ(order, (std::vector<std::string>{"Y", "A", "EN", "VDD", "VSS", "NC"}));
    std::string supplies = pad_supplies(ports, small_corner());
    EXPECT_NE(supplies.find("Vvdd vdd 0 3.2999999999999998"), std::string::npos) << supplies;
    EXPECT_NE(supplies.find("Ven en 0 0"), std::string::npos) << supplies;
    EXPECT_EQ(supplies.find("nc"), std::string::npos) << supplies;
    EXPECT_EQ(pad_instance(ports, order), "Xpad y a en vdd vss nc\n+ small\n");
}

TEST(PadDeck, CornerWithoutASupplyFails)
{
    PadPorts ports = read_pad_ports(cases + "small.ports", "small");
    PadCorner corner = small_corner();
    corner.supplies.erase("VDD");
    EXPECT_THROW(pad_supplies(ports, corner), std::runtime_error);
}

TEST(PadDeck, NodeNamesOfBusPorts) { EXPECT_EQ(pad_node("DM[2]"), "dm_2"); }

TEST(PadLog, StopReportedAsNonConvergenceOnlyAfterTheCondition)
{
    std::string stopped = " 3 : condition met: stop  when v(pad) > 3.135\n"
                          "doAnalyses: Too many iterations without convergence\n"
                          "tran simulation interrupted\n";
    EXPECT_NO_THROW(parse_log(stopped, "stopped.log"));
    std::string failed = "Using SPARSE 1.3 as Direct Linear Solver\n"
                         "doAnalyses: Too many iterations without convergence\n";
    EXPECT_THROW(parse_log(failed, "failed.log"), std::runtime_error);
}
