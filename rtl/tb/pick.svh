// uniform integer in [low, high] from the including bench's seed
function automatic int pick(int low, int high);
    int span;
    int value;
    span = high - low + 1;
    value = $random(seed) % span;
    if (value < 0)
        value = value + span;
    return low + value;
endfunction
