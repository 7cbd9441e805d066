// ----------------------------------------------------------------------------
// driver.cpp                  clock for the Verilated loop model
// ----------------------------------------------------------------------------

#include <memory>

#include "Vharsigma_model.h"
#include "verilated.h"

int main(int argc, char** argv) {
    const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    context->commandArgs(argc, argv);
    const std::unique_ptr<Vharsigma_model> model{new Vharsigma_model{context.get()}};

    // The model counts its own cycles and ends with $finish. A $fatal
    // exits from inside eval with status 1.
    model->clk = 0;
    model->eval();
    while (!context->gotFinish()) {
        context->timeInc(1);
        model->clk = !model->clk;
        model->eval();
    }

    model->final();
    return context->gotError() ? 1 : 0;
}
