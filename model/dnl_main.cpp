// Clock for the code-density run

#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <memory>
#include <string>

#include "Vdnl_top.h"
#include "verilated.h"

int main(int argc, char** argv) {
    const auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    const auto top = std::make_unique<Vdnl_top>(context.get());

    // Bound the run at twice the clocks that its conversions need
    unsigned long long conversions = 262144;
    const std::string given = context->commandArgsPlusMatch("conversions=");
    if (!given.empty())
        conversions = std::strtoull(given.c_str() + std::string("+conversions=").size(), nullptr, 10);
    const unsigned long long limit = 2 * 1600 * (conversions + 2);

    unsigned long long cycles = 0;
    top->clk = 0;
    top->eval();
    while (!context->gotFinish() && cycles < limit) {
        top->clk = 1;
        top->eval();
        top->clk = 0;
        top->eval();
        cycles++;
    }
    top->final();

    const double cpu = static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
    std::printf("dnl: %llu clock cycles, cpu time %.2f s\n", cycles, cpu);
    if (!context->gotFinish()) {
        std::fprintf(stderr, "dnl: no result after %llu clock cycles\n", cycles);
        return 1;
    }
    return 0;
}
