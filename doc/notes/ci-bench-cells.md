# CI: a block bench refused for listing cells it does not hold

The first CI run stopped the prescaler bench with "the deck of bench prescaler does not instantiate
main_counter, swallow_counter". signoff checks that a bench's deck holds every cell its entry lists.
The entry now lists only div_buffer, prescaler and cal_counter.
