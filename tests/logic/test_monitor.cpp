// Bench monitor of rst and the comparator handshake
#include <catch2/catch_test_macros.hpp>

#include "cases.hpp"

using namespace truce::logic;

namespace {

// Runs edges 1 to count through the monitor, letting a step change the pins first
template <typename Step>
Monitor feed(std::size_t wait, std::uint64_t count, Step step)
{
    Monitor monitor(wait);
    Pins pins;
    pins.legs.fill(0x1f);
    for (std::uint64_t edge = 1; edge <= count; ++edge) {
        pins.edge = edge;
        step(edge, pins);
        monitor(pins);
    }
    return monitor;
}

}  // namespace

TEST_CASE("rst released after the bias wait passes, one edge sooner misses")
{
    // Cell 0 turns on at edge 10, rst falls at edge 10 + wait
    for (std::uint64_t release : {18u, 17u}) {
        Monitor monitor = feed(8, 30, [release](std::uint64_t edge, Pins& pins) {
            pins.main = edge >= 10 ? 1 : 0;
            pins.rst = edge < release;
        });
        CHECK(monitor.changes == 1);
        CHECK(monitor.misses().empty() == (release == 18));
    }
}

TEST_CASE("a change of tap alone is no change of the enabled set")
{
    // Cell 0 turns on at edge 1 and moves from main to post at edge 12 with rst low
    Monitor monitor = feed(8, 30, [](std::uint64_t edge, Pins& pins) {
        pins.main = edge < 12 ? 1 : 0;
        pins.post = edge < 12 ? 0 : 1;
        pins.rst = edge < 9;
    });
    CHECK(monitor.changes == 1);
    CHECK(monitor.misses().empty());
}

TEST_CASE("a cell turned on at post2 changes the enabled set")
{
    for (std::uint64_t release : {18u, 17u}) {
        Monitor monitor = feed(8, 30, [release](std::uint64_t edge, Pins& pins) {
            pins.post2 = edge >= 10 ? 0x400 : 0;
            pins.rst = edge < release;
        });
        CHECK(monitor.changes == 1);
        CHECK(monitor.misses().empty() == (release == 18));
    }
}

TEST_CASE("cmp_out read four edges after cmp_done passes, three misses")
{
    for (std::uint64_t fall : {9u, 8u}) {
        Monitor monitor = feed(1, 20, [fall](std::uint64_t edge, Pins& pins) {
            pins.cmp_ck = edge >= 3 && edge < fall;
            pins.cmp_done = edge >= 5 && edge < fall + 1;
        });
        CHECK(monitor.misses().empty() == (fall == 9));
    }
}

TEST_CASE("cmp_ck rising with cmp_done high misses")
{
    Monitor monitor = feed(1, 20, [](std::uint64_t edge, Pins& pins) {
        pins.cmp_ck = edge >= 10;
        pins.cmp_done = edge >= 9;
    });
    REQUIRE(monitor.misses().size() >= 1);
    CHECK(monitor.misses()[0].find("cmp_ck rose") != std::string::npos);
}

TEST_CASE("garbled pins miss")
{
    Monitor monitor = feed(1, 3, [](std::uint64_t edge, Pins& pins) { pins.legs[2] = edge == 2 ? 0x0b : 0x1f; });
    CHECK(monitor.misses().size() == 1);
}

TEST_CASE("offset legs on with no single unit under trim miss")
{
    // Unit 2 under trim with the legs on passes
    Monitor placing = feed(1, 10, [](std::uint64_t edge, Pins& pins) {
        pins.trim_en = true;
        pins.sense = 0x04;
        pins.ref_offset = edge >= 4 ? 2 : 0;
    });
    CHECK(placing.misses().empty());

    // The same legs with trim_en low, or with two units sensed, miss
    Monitor idle = feed(1, 10, [](std::uint64_t edge, Pins& pins) { pins.ref_offset = edge == 6 ? 1 : 0; });
    REQUIRE(idle.misses().size() == 1);
    CHECK(idle.misses()[0].find("offset legs on at edge 6") != std::string::npos);
    Monitor two = feed(1, 10, [](std::uint64_t, Pins& pins) {
        pins.trim_en = true;
        pins.sense = 0x05;
        pins.ref_offset = 3;
    });
    CHECK(!two.misses().empty());
}
