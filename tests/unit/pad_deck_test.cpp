#include "elspread/spice/pad_deck.hpp"

#include "elspread/reduction/line.hpp"

#include <gtest/gtest.h>

#include <filesystem>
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

TEST(CornerSupplies, ExtraSupplyFailsNamingIt)
{
    const std::string source = ELSPREAD_SOURCE_DIR;
    PadPorts ports = read_pad_ports(source + "/decks/sky130_fd_io__top_gpiov2.ports", "sky130_fd_io__top_gpiov2");
    PadCorner corner = read_pad_corner(source + "/tests/cases/liberty/gpiov2_extra_supply.lib", "models.lib", "tt");
    try {
        check_corner_supplies(ports, corner);
        FAIL() << "VDDX was accepted";
    } catch (const InputError& error) {
        EXPECT_EQ(std::string(error.what()), "corner sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30 has supplies that are "
                                             "no supply port of sky130_fd_io__top_gpiov2: VDDX");
    }
}

TEST(CornerSupplies, EveryPortListPassesAtTheTypicalCorner)
{
    const std::string source = ELSPREAD_SOURCE_DIR;
    PadCorner corner = read_pad_corner(source + "/tests/fixtures/gpiov2_tt_header_and_arc.lib", "models.lib", "tt");
    int lists = 0;
    for (const auto& entry : std::filesystem::directory_iterator(source + "/decks")) {
        if (entry.path().extension() != ".ports") continue;
        std::string cell = entry.path().stem().string();
        EXPECT_NO_THROW(check_corner_supplies(read_pad_ports(entry.path().string(), cell), corner)) << cell;
        ++lists;
    }
    EXPECT_GE(lists, 1);
}

TEST(CornerSupplies, GroundVssOnlyAtZero)
{
    PadCorner corner = small_corner();
    corner.supplies["VSSX"] = 0.0;
    EXPECT_THROW(check_corner_supplies(read_pad_ports(cases + "small.ports", "small"), corner), InputError);

    PadPorts without_ground = read_pad_ports(cases + "without_ground.ports", "small");
    corner = small_corner();
    EXPECT_NO_THROW(check_corner_supplies(without_ground, corner));
    corner.supplies["VSS"] = 1e-3;
    try {
        check_corner_supplies(without_ground, corner);
        FAIL() << "VSS at 1 mV was accepted";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("no supply port of small: VSS"), std::string::npos) << error.what();
    }
}

TEST(CornerSupplies, PinOfTheSupplysNameIsNoSupplyPort)
{
    PadPorts ports = read_pad_ports(cases + "small.ports", "small");
    PadCorner corner = small_corner();
    corner.supplies["A"] = 1.8;
    corner.supplies["Y"] = 1.8;
    try {
        check_corner_supplies(ports, corner);
        FAIL() << "supplies A and Y were accepted";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("corner typical has supplies that are no supply port of small: A, Y"),
                  std::string::npos)
            << error.what();
    }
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
