// ------------------------------------------------------------------------
// test_table.cpp  Tests of the wrdata and figure readers
// ------------------------------------------------------------------------

#include "harness.h"
#include "table.h"

namespace {

std::string case_path(const char* name)
{
    return harness::case_folder() + "/" + name;
}

}  // namespace

TEST_CASE(table_reads_named_columns)
{
    const fit::Table table = fit::read_wrdata(case_path("good.txt"), {"v(vctl)"});
    CHECK(table.time.size() == 3);
    CHECK_NEAR(table.column("v(vctl)")[2], 0.602, 1e-12);
    CHECK_THROWS(table.column("v(tap8)"));
}

TEST_CASE(missing_table_fails)
{
    CHECK_THROWS(fit::read_wrdata(case_path("absent.txt"), {"v(tap8)"}));
}

TEST_CASE(garbled_number_fails)
{
    CHECK_THROWS(fit::read_wrdata(case_path("garbled.txt"), {"v(tap8)"}));
}

TEST_CASE(short_row_fails)
{
    CHECK_THROWS(fit::read_wrdata(case_path("ragged.txt"), {"v(tap8)"}));
}

TEST_CASE(time_running_backwards_fails)
{
    CHECK_THROWS(fit::read_wrdata(case_path("backwards.txt"), {"v(tap8)"}));
}

TEST_CASE(missing_column_fails)
{
    CHECK_THROWS(fit::read_wrdata(case_path("good.txt"), {"v(vgp)"}));
}

TEST_CASE(figures_skip_empty_values)
{
    const fit::Figures figures = fit::read_figures(case_path("figures.log"));
    CHECK_NEAR(fit::figure(figures, "r_unit", "figures.log"), 3196.76, 1e-9);
    CHECK_THROWS(fit::figure(figures, "v_r", "figures.log"));
}
