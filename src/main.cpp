#include "cli.hpp"

int main(int argc, char** argv) { return numpisheet::dispatch(argc, argv); }
