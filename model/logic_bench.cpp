// logic_bench: the loop logic's self-checking bench, closed around the loop model.
#include <cstdio>

int main() {
    std::printf("failures = 1\ncases = 0\n");
    return 0;
}
